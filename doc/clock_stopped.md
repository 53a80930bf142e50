# Clock stopped in the ramp

The clock input is held low from 84.3 us, mid-ramp, at typ; the figures are read 300 to 500 us after enable.

Written by scripts/record_run.py from `signoff sim signoff/runs/wadlo.toml clock_stopped --corner typ --at iload=0.0001,0.02`,
with schematic or extracted cells as that configuration lists them.

| Point | Figures |
|---|---|
| typ iload=0.0001 | vout_end_v=1.2021, vout_low_v=1.2021, vout_high_v=1.2021, done_end=5.9158e-08, fast_end=1.2, bleed_end=1.2, cal_end=7.2721e-08 |
| typ iload=0.02 | vout_end_v=1.2007, vout_low_v=1.2007, vout_high_v=1.2007, done_end=5.9158e-08, fast_end=1.2, bleed_end=1.2, cal_end=7.2721e-08 |
