* Calibration logic for the whole-circuit decks, wadlo_cal in d_cosim behind sg13g2 cells
* The deck supplies .model cal_cosim d_cosim, because only the deck has $ROOT substituted.
.subckt cal_logic VDD_AON VSS CLK_IN EN_IN CMP_LV EN_A CAL FAST BLEED CRST
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DONE

* input cells
XBCLK CLK_CELL CLK_IN VDD_AON VSS sg13g2_buf_1
XBEN EN_CELL EN_IN VDD_AON VSS sg13g2_buf_1
XBCMP CMP_CELL CMP_LV VDD_AON VSS sg13g2_buf_1

* bridges into the logic, threshold at half the rail
AIN [CLK_CELL EN_CELL CMP_CELL] [CLK_D EN_D CMP_D] cal_adc
.model cal_adc adc_bridge(in_low={0.5*vdd_aon} in_high={0.5*vdd_aon}
+ rise_delay=10p fall_delay=10p)

* state machine, ports in declaration order with trim MSB first
ACAL [CLK_D EN_D CMP_D] [EN_A_D CAL_D FAST_D BLEED_D CRST_D TRIM4_D TRIM3_D TRIM2_D TRIM1_D
+ TRIM0_D DONE_D] cal_cosim

* bridges out of the logic, edges like a cell output
AOUT [EN_A_D CAL_D FAST_D BLEED_D CRST_D TRIM4_D TRIM3_D TRIM2_D TRIM1_D TRIM0_D DONE_D]
+ [EN_A_B CAL_B FAST_B BLEED_B CRST_B TRIM4_B TRIM3_B TRIM2_B TRIM1_B TRIM0_B DONE_B] cal_dac
.model cal_dac dac_bridge(out_low=0 out_high={vdd_aon} out_undef={0.5*vdd_aon}
+ input_load=1f t_rise=100p t_fall=100p)

* output cells
XBENA EN_A EN_A_B VDD_AON VSS sg13g2_buf_1
XBCAL CAL CAL_B VDD_AON VSS sg13g2_buf_1
XBFAST FAST FAST_B VDD_AON VSS sg13g2_buf_1
XBBLEED BLEED BLEED_B VDD_AON VSS sg13g2_buf_1
XBCRST CRST CRST_B VDD_AON VSS sg13g2_buf_1
XBTRIM4 TRIM4 TRIM4_B VDD_AON VSS sg13g2_buf_1
XBTRIM3 TRIM3 TRIM3_B VDD_AON VSS sg13g2_buf_1
XBTRIM2 TRIM2 TRIM2_B VDD_AON VSS sg13g2_buf_1
XBTRIM1 TRIM1 TRIM1_B VDD_AON VSS sg13g2_buf_1
XBTRIM0 TRIM0 TRIM0_B VDD_AON VSS sg13g2_buf_1
XBDONE DONE DONE_B VDD_AON VSS sg13g2_buf_1

.ends
