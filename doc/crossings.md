# Corner crossings

The sign-off corners pair slow transistors with the low supply and cold, and fast transistors with the high supply and hot. The specification's ranges also allow the crossings, where the supply and the passives sit at the opposite end to the transistors. Each block's shortest bench is run once at both. The bias, soft start, divider and pass device have no bench of their own, so the whole-circuit stability bench stands for them at 0.1 and 20 mA.

| Corner | Process | VIN | Temperature | res, cap, hbt | VDD_AON |
|---|---|---|---|---|---|
| slow_cold_3v6 | ss | 3.6 V | -40 C | bcs | 1.08 V |
| fast_hot_2v0 | ff | 2.0 V | 125 C | wcs | 1.32 V |

The figures below come from one crossings run (`make crossings`) at revision d7f9d43 with the changes committed as 51e7b6b, which calls `signoff sim` on each bench at each crossing, and at typ as well where a crossing missed or failed. Drawn blocks are simulated from their extracted layout (Magic, capacitance only) and the rest from the schematic, as listed for each bench. Row is the sign-off row that the figure would be judged against, and Status is signoff's verdict at that point. The output level rows are this run's own, the start-up band of 1 % held at the stability points, because a phase margin taken where the loop has run out of drive says nothing. These runs are outside CI and gate nothing.

| Bench | Corner | Point | Figure | Value | Row | Bound | Status |
|---|---|---|---|---|---|---|---|
| trim_step | slow_cold_3v6 |  | step_min_mv | 1.315 |  |  |  |
| trim_step | slow_cold_3v6 |  | step_max_mv | 1.371 |  |  |  |
| trim_step | slow_cold_3v6 |  | drift_pct | 2.848 |  |  |  |
| trim_step | fast_hot_2v0 |  | step_min_mv | 1.593 |  |  |  |
| trim_step | fast_hot_2v0 |  | step_max_mv | 1.669 |  |  |  |
| trim_step | fast_hot_2v0 |  | drift_pct | 3.148 |  |  |  |
| comparator | slow_cold_3v6 |  | crst_edge | 4.003e-06 |  |  |  |
| comparator | slow_cold_3v6 |  | cmp_edge | 3.006e-06 to 4.066e-06 |  |  |  |
| comparator | slow_cold_3v6 |  | cmp_at_sample | -1.302e-06 to 3.6 |  |  |  |
| comparator | slow_cold_3v6 |  | cmp_at_start | 4.63e-12 to 3.6 |  |  |  |
| comparator | slow_cold_3v6 |  | decide_us | 0.06258 |  |  |  |
| comparator | slow_cold_3v6 |  | shift_mv | 0.1584 |  |  |  |
| comparator | fast_hot_2v0 |  | crst_edge | 4.003e-06 |  |  |  |
| comparator | fast_hot_2v0 |  | cmp_edge | 3.014e-06 to 4.093e-06 |  |  |  |
| comparator | fast_hot_2v0 |  | cmp_at_sample | -4.61e-07 to 2 |  |  |  |
| comparator | fast_hot_2v0 |  | cmp_at_start | 8.165e-07 to 2 |  |  |  |
| comparator | fast_hot_2v0 |  | decide_us | 0.08921 |  |  |  |
| comparator | fast_hot_2v0 |  | shift_mv | 0.2955 |  |  |  |
| a2_drive | slow_cold_3v6 |  | iq0 | 2.16e-07 |  |  |  |
| a2_drive | slow_cold_3v6 |  | isup | 8.297e-06 |  |  |  |
| a2_drive | slow_cold_3v6 |  | ipos2 | 7.767e-07 |  |  |  |
| a2_drive | slow_cold_3v6 |  | ineg2 | -3.056e-07 |  |  |  |
| a2_drive | slow_cold_3v6 |  | ipos25 | 2.686e-05 |  |  |  |
| a2_drive | slow_cold_3v6 |  | ineg25 | -2.413e-05 |  |  |  |
| a2_drive | slow_cold_3v6 |  | ipos60 | 0.0001613 |  |  |  |
| a2_drive | slow_cold_3v6 |  | ineg60 | -0.0001533 |  |  |  |
| a2_drive | slow_cold_3v6 |  | iout_ua | 24.13 |  |  |  |
| a2_drive | slow_cold_3v6 |  | i60_ua | 153.2 |  |  |  |
| a2_drive | slow_cold_3v6 |  | g2_us | 270.6 |  |  |  |
| a2_drive | slow_cold_3v6 |  | iq_ua | 8.297 |  |  |  |
| a2_drive | slow_cold_3v6 |  | ioff_na | 216 |  |  |  |
| a2_drive | fast_hot_2v0 |  | iq0 | 1.869e-07 |  |  |  |
| a2_drive | fast_hot_2v0 |  | isup | 9.175e-06 |  |  |  |
| a2_drive | fast_hot_2v0 |  | ipos2 | 5.237e-07 |  |  |  |
| a2_drive | fast_hot_2v0 |  | ineg2 | -1.319e-07 |  |  |  |
| a2_drive | fast_hot_2v0 |  | ipos25 | 1.388e-05 |  |  |  |
| a2_drive | fast_hot_2v0 |  | ineg25 | -1.118e-05 |  |  |  |
| a2_drive | fast_hot_2v0 |  | ipos60 | 8.504e-05 |  |  |  |
| a2_drive | fast_hot_2v0 |  | ineg60 | -7.922e-05 |  |  |  |
| a2_drive | fast_hot_2v0 |  | iout_ua | 11.18 |  |  |  |
| a2_drive | fast_hot_2v0 |  | i60_ua | 79.22 |  |  |  |
| a2_drive | fast_hot_2v0 |  | g2_us | 163.9 |  |  |  |
| a2_drive | fast_hot_2v0 |  | iq_ua | 9.175 |  |  |  |
| a2_drive | fast_hot_2v0 |  | ioff_na | 186.9 |  |  |  |
| shifters | slow_cold_3v6 |  | delay | 3.4e-09 to 5.568e-09 |  |  |  |
| shifters | slow_cold_3v6 |  | done_time | 0.0001437 |  |  |  |
| shifters | slow_cold_3v6 |  | early_state | 5.744e-12 to 3.6 |  |  |  |
| shifters | slow_cold_3v6 |  | trim_code | 12 |  |  |  |
| shifters | slow_cold_3v6 |  | done_us | 143.7 |  |  |  |
| shifters | slow_cold_3v6 |  | shifter_delay_ns | 5.568 |  |  |  |
| shifters | slow_cold_3v6 |  | unknown | 0 |  |  |  |
| shifters | fast_hot_2v0 |  | delay | 4.537e-09 to 9.905e-09 |  |  |  |
| shifters | fast_hot_2v0 |  | done_time | 0.0001437 |  |  |  |
| shifters | fast_hot_2v0 |  | early_state | 8.424e-07 to 2 |  |  |  |
| shifters | fast_hot_2v0 |  | trim_code | 12 |  |  |  |
| shifters | fast_hot_2v0 |  | done_us | 143.7 |  |  |  |
| shifters | fast_hot_2v0 |  | shifter_delay_ns | 9.905 |  |  |  |
| shifters | fast_hot_2v0 |  | unknown | 0 |  |  |  |
| a2_block | slow_cold_3v6 |  | ipos25 | 2.5e-05 |  |  |  |
| a2_block | slow_cold_3v6 |  | ineg25 | -2.693e-05 |  |  |  |
| a2_block | slow_cold_3v6 |  | iout_ua | 25 | a2_block_drive | at least 10 uA | met |
| a2_block | fast_hot_2v0 |  | ipos25 | 1.25e-05 |  |  |  |
| a2_block | fast_hot_2v0 |  | ineg25 | -1.281e-05 |  |  |  |
| a2_block | fast_hot_2v0 |  | iout_ua | 12.51 | a2_block_drive | at least 10 uA | met |
| rcfilt_block | slow_cold_3v6 |  | cross_long | 0.001256 |  |  |  |
| rcfilt_block | slow_cold_3v6 |  | cross_short | 1.02e-05 |  |  |  |
| rcfilt_block | slow_cold_3v6 |  | tau_long_ms | 1.246 | rcfilt_long_constant | at least 0.7 ms | met |
| rcfilt_block | slow_cold_3v6 |  | tau_short_us | 0.1868 |  |  |  |
| rcfilt_block | fast_hot_2v0 |  | cross_long | 0.001757 |  |  |  |
| rcfilt_block | fast_hot_2v0 |  | cross_short | 1.029e-05 |  |  |  |
| rcfilt_block | fast_hot_2v0 |  | tau_long_ms | 1.746 | rcfilt_long_constant | at least 0.7 ms | met |
| rcfilt_block | fast_hot_2v0 |  | tau_short_us | 0.2825 |  |  |  |
| lsup_block | slow_cold_3v6 |  | y_rise | 5.205e-09 |  |  |  |
| lsup_block | slow_cold_3v6 |  | yb_fall | 3.41e-09 |  |  |  |
| lsup_block | slow_cold_3v6 |  | y_fall | 3.4e-09 |  |  |  |
| lsup_block | slow_cold_3v6 |  | yb_rise | 5.568e-09 |  |  |  |
| lsup_block | slow_cold_3v6 |  | delay_ns | 5.568 | lsup_block_delay | at most 25 ns | met on the schematic |
| lsup_block | fast_hot_2v0 |  | y_rise | 9.001e-09 |  |  |  |
| lsup_block | fast_hot_2v0 |  | yb_fall | 4.73e-09 |  |  |  |
| lsup_block | fast_hot_2v0 |  | y_fall | 4.543e-09 |  |  |  |
| lsup_block | fast_hot_2v0 |  | yb_rise | 9.886e-09 |  |  |  |
| lsup_block | fast_hot_2v0 |  | delay_ns | 9.886 | lsup_block_delay | at most 25 ns | met on the schematic |
| lsdn_block | slow_cold_3v6 |  | rise_delay | 9.662e-11 |  |  |  |
| lsdn_block | slow_cold_3v6 |  | fall_delay | 1.469e-09 |  |  |  |
| lsdn_block | slow_cold_3v6 |  | delay_ns | 1.469 | lsdn_block_delay | at most 10 ns | met on the schematic |
| lsdn_block | fast_hot_2v0 |  | rise_delay | 2.303e-10 |  |  |  |
| lsdn_block | fast_hot_2v0 |  | fall_delay | 4.87e-10 |  |  |  |
| lsdn_block | fast_hot_2v0 |  | delay_ns | 0.487 | lsdn_block_delay | at most 10 ns | met on the schematic |
| a1_block | slow_cold_3v6 |  | ia1_ua | 22.49 |  |  |  |
| a1_block | slow_cold_3v6 |  | vout_v | 2.423 |  |  |  |
| a1_block | slow_cold_3v6 |  | gain_db | 56.81 | a1_block_gain | at least 38 dB | met |
| a1_block | fast_hot_2v0 |  | ia1_ua | 9.269 |  |  |  |
| a1_block | fast_hot_2v0 |  | vout_v | 1.054 |  |  |  |
| a1_block | fast_hot_2v0 |  | gain_db | 53.57 | a1_block_gain | at least 38 dB | met |
| trimdac_block | slow_cold_3v6 |  | unit_na | 10.77 |  |  |  |
| trimdac_block | slow_cold_3v6 |  | step_min_na | 10.77 | trimdac_step | at least 5, at most 20 nA | met |
| trimdac_block | slow_cold_3v6 |  | step_max_na | 10.77 |  |  |  |
| trimdac_block | fast_hot_2v0 |  | unit_na | 8.261 |  |  |  |
| trimdac_block | fast_hot_2v0 |  | step_min_na | 8.258 | trimdac_step | at least 5, at most 20 nA | met |
| trimdac_block | fast_hot_2v0 |  | step_max_na | 8.262 |  |  |  |
| stability | slow_cold_3v6 | iload=0.0001 | ia1_ua | 2.561 |  |  |  |
| stability | slow_cold_3v6 | iload=0.0001 | vout_v | 1.201 |  |  |  |
| stability | slow_cold_3v6 | iload=0.0001 | pm_deg | 77.87 |  |  |  |
| stability | slow_cold_3v6 | iload=0.0001 | gain_margin_db | 52.66 |  |  |  |
| stability | slow_cold_3v6 | iload=0.0001 | unity_crossings | 1 |  |  |  |
| stability | slow_cold_3v6 | iload=0.0001 | unity_khz | 5.623 |  |  |  |
| stability | slow_cold_3v6 | iload=0.02 | ia1_ua | 12.36 |  |  |  |
| stability | slow_cold_3v6 | iload=0.02 | vout_v | 1.199 |  |  |  |
| stability | slow_cold_3v6 | iload=0.02 | pm_deg | 62.12 |  |  |  |
| stability | slow_cold_3v6 | iload=0.02 | gain_margin_db | 19.52 |  |  |  |
| stability | slow_cold_3v6 | iload=0.02 | unity_crossings | 1 |  |  |  |
| stability | slow_cold_3v6 | iload=0.02 | unity_khz | 199.5 |  |  |  |
| stability | slow_cold_3v6 | iload=0.0001 temp=-40 | ia1_ua | 2.561 |  |  |  |
| stability | slow_cold_3v6 | iload=0.0001 temp=-40 | vout_v | 1.201 |  |  |  |
| stability | slow_cold_3v6 | iload=0.0001 temp=-40 | pm_deg | 77.87 |  |  |  |
| stability | slow_cold_3v6 | iload=0.0001 temp=-40 | gain_margin_db | 52.66 |  |  |  |
| stability | slow_cold_3v6 | iload=0.0001 temp=-40 | unity_crossings | 1 |  |  |  |
| stability | slow_cold_3v6 | iload=0.0001 temp=-40 | unity_khz | 5.623 |  |  |  |
| stability | slow_cold_3v6 | iload=0.0001 temp=125 | ia1_ua | 2.449 |  |  |  |
| stability | slow_cold_3v6 | iload=0.0001 temp=125 | vout_v | 1.201 |  |  |  |
| stability | slow_cold_3v6 | iload=0.0001 temp=125 | pm_deg | 70.88 |  |  |  |
| stability | slow_cold_3v6 | iload=0.0001 temp=125 | gain_margin_db | 60.21 |  |  |  |
| stability | slow_cold_3v6 | iload=0.0001 temp=125 | unity_crossings | 1 |  |  |  |
| stability | slow_cold_3v6 | iload=0.0001 temp=125 | unity_khz | 2.239 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 | ia1_ua | 3.041 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 | vout_v | 1.201 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 | pm_deg | 74.96 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 | gain_margin_db | 56.76 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 | unity_crossings | 1 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 | unity_khz | 2.512 |  |  |  |
| stability | fast_hot_2v0 | iload=0.02 | ia1_ua | 13.14 |  |  |  |
| stability | fast_hot_2v0 | iload=0.02 | vout_v | 1.198 |  |  |  |
| stability | fast_hot_2v0 | iload=0.02 | pm_deg | 65.85 |  |  |  |
| stability | fast_hot_2v0 | iload=0.02 | gain_margin_db | 20.79 |  |  |  |
| stability | fast_hot_2v0 | iload=0.02 | unity_crossings | 1 |  |  |  |
| stability | fast_hot_2v0 | iload=0.02 | unity_khz | 125.9 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 temp=-40 | ia1_ua | 3.331 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 temp=-40 | vout_v | 1.201 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 temp=-40 | pm_deg | 81.44 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 temp=-40 | gain_margin_db | 48.86 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 temp=-40 | unity_crossings | 1 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 temp=-40 | unity_khz | 7.079 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 temp=125 | ia1_ua | 3.041 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 temp=125 | vout_v | 1.201 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 temp=125 | pm_deg | 74.96 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 temp=125 | gain_margin_db | 56.76 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 temp=125 | unity_crossings | 1 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 temp=125 | unity_khz | 2.512 |  |  |  |

| Bench | Netlist |
|---|---|
| trim_step | extracted wadlo_a1, wadlo_trimdac |
| comparator | extracted wadlo_a1, wadlo_trimdac |
| a2_drive | extracted wadlo_a2, wadlo_rcfilt |
| shifters | extracted wadlo_lsdn, wadlo_lsup |
| a2_block | extracted wadlo_a2 |
| rcfilt_block | extracted wadlo_rcfilt |
| lsup_block | extracted wadlo_lsup |
| lsdn_block | extracted wadlo_lsdn |
| a1_block | extracted wadlo_a1 |
| trimdac_block | extracted wadlo_trimdac |
| stability | extracted wadlo_a1, wadlo_a2, wadlo_lsdn, wadlo_lsup, wadlo_rcfilt, wadlo_trimdac; schematic wadlo_bias, wadlo_divider, wadlo_pass, wadlo_softstart |

## Misses and failures

Every run finished and every row was met.
