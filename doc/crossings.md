# Corner crossings

The sign-off corners pair slow transistors with the low supply and cold, and fast transistors with the high supply and hot. The specification's ranges also allow the crossings, where the supply and the passives sit at the opposite end to the transistors. Each block's shortest bench is run once at both. The bias, soft start, divider and pass device have no bench of their own, so the whole-circuit stability bench stands for them at 0.1 and 20 mA.

| Corner | Process | VIN | Temperature | res, cap, hbt | VDD_AON |
|---|---|---|---|---|---|
| slow_cold_3v6 | ss | 3.6 V | -40 C | bcs | 1.08 V |
| fast_hot_2v0 | ff | 2.0 V | 125 C | wcs | 1.32 V |

The figures below come from one crossings run (`make crossings`) at revision d7dd0aa with uncommitted changes, which calls `signoff sim` on each bench at each crossing, and at typ as well where a crossing missed or failed. Drawn blocks are simulated from their extracted layout (Magic, capacitance only) and the rest from the schematic, as listed for each bench. Row is the sign-off row that the figure would be judged against, and Status is signoff's verdict at that point. The output level rows are this run's own, the start-up band of 1 % held at the stability points, because a phase margin taken where the loop has run out of drive says nothing. These runs are outside CI and gate nothing.

| Bench | Corner | Point | Figure | Value | Row | Bound | Status |
|---|---|---|---|---|---|---|---|
| trim_step | slow_cold_3v6 |  | run failed |  |  |  | failed |
| trim_step | fast_hot_2v0 |  | step_min_mv | 1.592 | trim_step_low | at least 1.2 mV | met |
| trim_step | fast_hot_2v0 |  | step_max_mv | 1.669 | trim_step_high | at most 2 mV | met |
| trim_step | fast_hot_2v0 |  | drift_pct | 3.209 | trim_step_drift | at most 7 % | met |
| trim_step | typ |  | step_min_mv | 1.455 | trim_step_low | at least 1.2 mV | met |
| trim_step | typ |  | step_max_mv | 1.519 | trim_step_high | at most 2 mV | met |
| trim_step | typ |  | drift_pct | 2.989 | trim_step_drift | at most 7 % | met |
| comparator | slow_cold_3v6 |  | run failed |  |  |  | failed |
| comparator | fast_hot_2v0 |  | run failed |  |  |  | failed |
| comparator | typ |  | run failed |  |  |  | failed |
| a2_drive | slow_cold_3v6 |  | iq0 | -7.845e-08 |  |  |  |
| a2_drive | slow_cold_3v6 |  | isup | 8.256e-06 |  |  |  |
| a2_drive | slow_cold_3v6 |  | ipos2 | 4.465e-07 |  |  |  |
| a2_drive | slow_cold_3v6 |  | ineg2 | -6.288e-07 |  |  |  |
| a2_drive | slow_cold_3v6 |  | ipos25 | 2.455e-05 |  |  |  |
| a2_drive | slow_cold_3v6 |  | ineg25 | -2.645e-05 |  |  |  |
| a2_drive | slow_cold_3v6 |  | ipos60 | 0.0001556 |  |  |  |
| a2_drive | slow_cold_3v6 |  | ineg60 | -0.0001591 |  |  |  |
| a2_drive | slow_cold_3v6 |  | iout_ua | 24.55 | a2_drive | at least 10 uA | met |
| a2_drive | slow_cold_3v6 |  | i60_ua | 155.6 |  |  |  |
| a2_drive | slow_cold_3v6 |  | g2_us | 268.8 |  |  |  |
| a2_drive | slow_cold_3v6 |  | iq_ua | 8.256 |  |  |  |
| a2_drive | slow_cold_3v6 |  | ioff_na | -78.45 |  |  |  |
| a2_drive | fast_hot_2v0 |  | iq0 | -1.876e-08 |  |  |  |
| a2_drive | fast_hot_2v0 |  | isup | 9.152e-06 |  |  |  |
| a2_drive | fast_hot_2v0 |  | ipos2 | 3.029e-07 |  |  |  |
| a2_drive | fast_hot_2v0 |  | ineg2 | -3.43e-07 |  |  |  |
| a2_drive | fast_hot_2v0 |  | ipos25 | 1.238e-05 |  |  |  |
| a2_drive | fast_hot_2v0 |  | ineg25 | -1.257e-05 |  |  |  |
| a2_drive | fast_hot_2v0 |  | ipos60 | 8.215e-05 |  |  |  |
| a2_drive | fast_hot_2v0 |  | ineg60 | -8.257e-05 |  |  |  |
| a2_drive | fast_hot_2v0 |  | iout_ua | 12.38 | a2_drive | at least 10 uA | met |
| a2_drive | fast_hot_2v0 |  | i60_ua | 82.15 |  |  |  |
| a2_drive | fast_hot_2v0 |  | g2_us | 161.5 |  |  |  |
| a2_drive | fast_hot_2v0 |  | iq_ua | 9.152 |  |  |  |
| a2_drive | fast_hot_2v0 |  | ioff_na | -18.76 |  |  |  |
| shifters | slow_cold_3v6 |  | delay | 3.4e-09 to 5.568e-09 |  |  |  |
| shifters | slow_cold_3v6 |  | done_time | 0.0001297 |  |  |  |
| shifters | slow_cold_3v6 |  | early_state | 5.741e-12 to 3.6 |  |  |  |
| shifters | slow_cold_3v6 |  | trim_code | 12 |  |  |  |
| shifters | slow_cold_3v6 |  | done_us | 129.7 |  |  |  |
| shifters | slow_cold_3v6 |  | shifter_delay_ns | 5.568 | shifter_delay | at most 50 ns | met on the schematic |
| shifters | slow_cold_3v6 |  | unknown | 0 |  |  |  |
| shifters | fast_hot_2v0 |  | delay | 4.537e-09 to 9.905e-09 |  |  |  |
| shifters | fast_hot_2v0 |  | done_time | 0.0001297 |  |  |  |
| shifters | fast_hot_2v0 |  | early_state | 8.424e-07 to 2 |  |  |  |
| shifters | fast_hot_2v0 |  | trim_code | 12 |  |  |  |
| shifters | fast_hot_2v0 |  | done_us | 129.7 |  |  |  |
| shifters | fast_hot_2v0 |  | shifter_delay_ns | 9.905 | shifter_delay | at most 50 ns | met on the schematic |
| shifters | fast_hot_2v0 |  | unknown | 0 |  |  |  |
| a2_block | slow_cold_3v6 |  | ipos25 | 2.5e-05 |  |  |  |
| a2_block | slow_cold_3v6 |  | ineg25 | -2.693e-05 |  |  |  |
| a2_block | slow_cold_3v6 |  | iout_ua | 25 | a2_block_drive | at least 10 uA | met |
| a2_block | fast_hot_2v0 |  | ipos25 | 1.251e-05 |  |  |  |
| a2_block | fast_hot_2v0 |  | ineg25 | -1.281e-05 |  |  |  |
| a2_block | fast_hot_2v0 |  | iout_ua | 12.51 | a2_block_drive | at least 10 uA | met |
| rcfilt_block | slow_cold_3v6 |  | cross_long | 0.001103 |  |  |  |
| rcfilt_block | slow_cold_3v6 |  | cross_short | 1.02e-05 |  |  |  |
| rcfilt_block | slow_cold_3v6 |  | tau_long_ms | 1.093 | rcfilt_long_constant | at least 0.7 ms | met |
| rcfilt_block | slow_cold_3v6 |  | tau_short_us | 0.1868 |  |  |  |
| rcfilt_block | fast_hot_2v0 |  | cross_long | 0.001515 |  |  |  |
| rcfilt_block | fast_hot_2v0 |  | cross_short | 1.029e-05 |  |  |  |
| rcfilt_block | fast_hot_2v0 |  | tau_long_ms | 1.505 | rcfilt_long_constant | at least 0.7 ms | met |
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
| a1_block | slow_cold_3v6 |  | ia1_ua | 12.8 |  |  |  |
| a1_block | slow_cold_3v6 |  | vout_v | 2.716 |  |  |  |
| a1_block | slow_cold_3v6 |  | gain_db | 51.7 | a1_block_gain | at least 38 dB | met |
| a1_block | fast_hot_2v0 |  | ia1_ua | 0.0008802 |  |  |  |
| a1_block | fast_hot_2v0 |  | vout_v | 1.406 |  |  |  |
| a1_block | fast_hot_2v0 |  | gain_db | -66.68 | a1_block_gain | at least 38 dB | missed |
| a1_block | typ |  | ia1_ua | 6.024 |  |  |  |
| a1_block | typ |  | vout_v | 2.546 |  |  |  |
| a1_block | typ |  | gain_db | 47.83 | a1_block_gain | at least 38 dB | met |
| trimdac_block | slow_cold_3v6 |  | unit_na | 10.78 |  |  |  |
| trimdac_block | slow_cold_3v6 |  | step_min_na | 10.78 | trimdac_step | at least 5, at most 20 nA | met |
| trimdac_block | slow_cold_3v6 |  | step_max_na | 10.78 |  |  |  |
| trimdac_block | fast_hot_2v0 |  | unit_na | 8.26 |  |  |  |
| trimdac_block | fast_hot_2v0 |  | step_min_na | 8.259 | trimdac_step | at least 5, at most 20 nA | met |
| trimdac_block | fast_hot_2v0 |  | step_max_na | 8.26 |  |  |  |
| stability | slow_cold_3v6 |  | run failed |  |  |  | failed |
| stability | slow_cold_3v6 | iload=0.02 | ia1_ua | 12.05 |  |  |  |
| stability | slow_cold_3v6 | iload=0.02 | vout_v | 1.198 | output_level_full | at least 1.188, at most 1.212 V | met on the schematic |
| stability | slow_cold_3v6 | iload=0.02 | pm_deg | 63.19 | phase_margin_full | at least 45 deg | met on the schematic |
| stability | slow_cold_3v6 | iload=0.02 | gain_margin_db | 19.09 |  |  |  |
| stability | slow_cold_3v6 | iload=0.02 | unity_crossings | 1 |  |  |  |
| stability | slow_cold_3v6 | iload=0.02 | unity_khz | 177.8 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 | ia1_ua | 2.83 | a1_light_current | at least 1, at most 8 uA | met on the schematic |
| stability | fast_hot_2v0 | iload=0.0001 | vout_v | 1.2 | output_level_light | at least 1.188, at most 1.212 V | met on the schematic |
| stability | fast_hot_2v0 | iload=0.0001 | pm_deg | 80.08 | phase_margin_light | at least 45 deg | met on the schematic |
| stability | fast_hot_2v0 | iload=0.0001 | gain_margin_db | 56.43 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 | unity_crossings | 1 |  |  |  |
| stability | fast_hot_2v0 | iload=0.0001 | unity_khz | 2.512 |  |  |  |
| stability | fast_hot_2v0 | iload=0.02 | ia1_ua | 12.89 |  |  |  |
| stability | fast_hot_2v0 | iload=0.02 | vout_v | 1.07 | output_level_full | at least 1.188, at most 1.212 V | missed on the schematic |
| stability | fast_hot_2v0 | iload=0.02 | pm_deg | 69.06 | phase_margin_full | at least 45 deg | met on the schematic |
| stability | fast_hot_2v0 | iload=0.02 | gain_margin_db | 21.54 |  |  |  |
| stability | fast_hot_2v0 | iload=0.02 | unity_crossings | 1 |  |  |  |
| stability | fast_hot_2v0 | iload=0.02 | unity_khz | 112.2 |  |  |  |
| stability | typ |  | run failed |  |  |  | failed |
| stability | typ | iload=0.02 | ia1_ua | 12.06 |  |  |  |
| stability | typ | iload=0.02 | vout_v | 1.197 | output_level_full | at least 1.188, at most 1.212 V | met on the schematic |
| stability | typ | iload=0.02 | pm_deg | 63.13 | phase_margin_full | at least 45 deg | met on the schematic |
| stability | typ | iload=0.02 | gain_margin_db | 19.03 |  |  |  |
| stability | typ | iload=0.02 | unity_crossings | 1 |  |  |  |
| stability | typ | iload=0.02 | unity_khz | 158.5 |  |  |  |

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

- Missed: a1_block at fast_hot_2v0: gain_db = -66.68, row a1_block_gain at least 38 dB.
- Missed: stability at fast_hot_2v0 iload=0.02: vout_v = 1.07, row output_level_full at least 1.188, at most 1.212 V.
- Failed: trim_step at slow_cold_3v6: no line 'name = number' was printed
- Failed: comparator at slow_cold_3v6: the measure cmp_edge found nothing, and other figures rest on it
- Failed: comparator at fast_hot_2v0: the measure cmp_edge found nothing, and other figures rest on it
- Failed: comparator at typ: the measure cmp_edge found nothing, and other figures rest on it
- Failed: stability at slow_cold_3v6: the post of bench stability exited with 1: ValueError: loop gain never falls through unity
- Failed: stability at typ: the post of bench stability exited with 1: ValueError: loop gain never falls through unity
