# Operating conditions of a folded cascode with a heavier load and a lower GBW than fc_ota
limits = "heavy_load.limits.toml"
supply_v = 1.2
load_pf = 5
common_mode_v = 0.6
output_low_v = 0.45
output_high_v = 0.75
reference_ua = 10
