# a currents file cut off in its devices table
cell = "fc_ota"
temperature_c = 125
corners = ["tt", "ss", "ff", "sf", "fs"]

[devices]
MIN1 = { current_ua = 75.9, corner = "ff"
