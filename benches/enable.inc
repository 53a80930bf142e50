* Bench harness for the whole regulator from enable: supplies, reference, bias current, clock and enable
* through the calibration logic in d_cosim, the regulator with an ammeter on A1's output, and the
* off-chip output network. The deck carries the d_cosim model cal_cosim.

* supplies, reference and bias come up in 3 us from 0 V. The transient starts from that power-up
* (uic), because the operating point of the unpowered regulator does not converge.
VIN vin 0 pwl(0 0 3u {vdd})
VAON aon 0 pwl(0 0 3u {vdd_aon})
VREFS vref_source 0 pwl(0 0 3u 0.6)
RREF vref_source vref 10k
IBS 0 ibias pwl(0 0 3u 1u)
RIBS ibias 0 100meg

* 500 kHz clock and enable at 4.3 us, each through 1 kOhm. d_cosim passes no EN edge at time zero,
* so the first clock edge comes at 20 ns and clears the logic with EN still low.
VCLK clk_source 0 pulse(0 {vdd_aon} 20n 5n 5n 995n 2u)
RCLK clk_source clk_in 1k
VEN en_source 0 pwl(0 0 4.3u 0 4.31u {vdd_aon})
REN en_source en_in 1k

XLOGIC aon 0 clk_in en_in cmp_lv en_a cal fast bleed crst t0 t1 t2 t3 t4 done cal_logic
XDUT vin 0 vout vref ibias aon en_a cal fast bleed crst t0 t1 t2 t3 t4 cmp_lv ga1 ga ga
+ wadlo_analog_core
VA1 ga ga1 0

* 1 uF with 10 mOhm and 1 nH
LBOND vout vcap_top 1n
RESR vcap_top vcap 10m
COUT vcap 0 1u
