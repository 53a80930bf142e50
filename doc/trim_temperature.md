# Trim code across temperature

Each run calibrates at its own temperature; cold_mv and hot_mv are the output error at DC with that code at -40 and 125 C.

Written by scripts/record_run.py from `signoff sim signoff/runs/wadlo.toml regulation_temperature --corner typ --samples 0 --at temp=-40,125 --at vdd=3.3`,
with schematic or extracted cells as that configuration lists them.

| Point | Figures |
|---|---|
| typ temp=-40.0 vdd=3.3 | done_at=0.00014802, done_us=143.72, trim_code=16, supply_v=3.3, rail_v=1.2, light_mv=0.87, heavy_mv=-0.72, error_mv=0.87, pretrim_mv=0.87, cold_mv=0.87, hot_mv=1.73 |
| typ temp=125.0 vdd=3.3 | done_at=0.00014802, done_us=143.72, trim_code=16, supply_v=3.3, rail_v=1.2, light_mv=0.76, heavy_mv=-1.73, error_mv=1.73, pretrim_mv=1.73, cold_mv=0.87, hot_mv=1.73 |
