* The whole regulator from enable: the calibration logic in d_cosim drives the regulator, with an ammeter
* on A1's output. The deck carries the d_cosim model cal_cosim and includes power_up.inc.
XLOGIC aon 0 clk_in en_in cmp_lv en_a cal fast bleed crst t0 t1 t2 t3 t4 done cal_logic
XDUT vin 0 vout vref ibias aon en_a cal fast bleed crst t0 t1 t2 t3 t4 cmp_lv ga1 ga ga
+ wadlo_analog_core
VA1 ga ga1 0
