# Operating conditions of fc_ota with the load typed as a SPICE value
limits = "fc_ota.limits.toml"
supply_v = 1.2
load_pf = 2p
common_mode_v = 0.6
output_low_v = 0.45
output_high_v = 0.75
reference_ua = 10
