# The light load case with a DC gain floor of 57 dB
limits = "high_gain.limits.toml"
supply_v = 1.2
load_pf = 1
common_mode_v = 0.6
output_low_v = 0.45
output_high_v = 0.75
reference_ua = 10
