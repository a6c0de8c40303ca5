# The light_load limits with a wider output range than fc_ota's
limits = "light_load.limits.toml"
supply_v = 1.2
load_pf = 1
common_mode_v = 0.6
output_low_v = 0.35
output_high_v = 0.85
reference_ua = 10
