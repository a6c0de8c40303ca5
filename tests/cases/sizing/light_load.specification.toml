# Operating conditions of a folded cascode with a lighter load and a higher GBW than fc_ota
limits = "light_load.limits.toml"
supply_v = 1.2
load_pf = 1
common_mode_v = 0.6
output_low_v = 0.45
output_high_v = 0.75
reference_ua = 10
