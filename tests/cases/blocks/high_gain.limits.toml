# The light load case's limits with a DC gain floor of 57 dB
kind = "analog"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 1.2
temp = 27

[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 1.2
temp = 27

# Supply and temperature extremes, judged by the stretch rows below
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"

# BINDING ROWS OVER CORNERS
[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 57
unit = "dB"
about = "DC gain"
corners = ["tt", "ss", "ff", "sf", "fs"]
reason = "the specification holds the binding figures over the process corners of cornerMOSlv at 1.2 V"

[[spec]]
name = "gbw"
figure = "ac.gbw_mhz"
min = 200
unit = "MHz"
about = "Gain-bandwidth product"
corners = ["tt", "ss", "ff", "sf", "fs"]
reason = "the specification holds the binding figures over the process corners of cornerMOSlv at 1.2 V"

[[spec]]
name = "phase_margin"
figure = "ac.pm_deg"
min = 60
unit = "deg"
about = "Phase margin"
corners = ["tt", "ss", "ff", "sf", "fs"]
reason = "the specification holds the binding figures over the process corners of cornerMOSlv at 1.2 V"

[[spec]]
name = "slew_rise"
figure = "tran.slew_rise_vus"
min = 60
unit = "V/us"
about = "Slew rate, rising output"
corners = ["tt", "ss", "ff", "sf", "fs"]
reason = "the specification holds the binding figures over the process corners of cornerMOSlv at 1.2 V"

[[spec]]
name = "slew_fall"
figure = "tran.slew_fall_vus"
min = 60
unit = "V/us"
about = "Slew rate, falling output"
corners = ["tt", "ss", "ff", "sf", "fs"]
reason = "the specification holds the binding figures over the process corners of cornerMOSlv at 1.2 V"

[[spec]]
name = "supply_current"
figure = "op.idd_ua"
max = 700
unit = "uA"
about = "Supply current, reference current included"
corners = ["tt", "ss", "ff", "sf", "fs"]
reason = "the specification holds the binding figures over the process corners of cornerMOSlv at 1.2 V"

# BINDING ROWS OVER MISMATCH
[[spec]]
name = "dc_gain_mismatch"
figure = "ac.gain_db"
min = 54
unit = "dB"
samples = 40
about = "DC gain, 40 mismatch samples"

[[spec]]
name = "gbw_mismatch"
figure = "ac.gbw_mhz"
min = 200
unit = "MHz"
samples = 40
about = "Gain-bandwidth product, 40 mismatch samples"

[[spec]]
name = "phase_margin_mismatch"
figure = "ac.pm_deg"
min = 60
unit = "deg"
samples = 40
about = "Phase margin, 40 mismatch samples"

[[spec]]
name = "slew_rise_mismatch"
figure = "tran.slew_rise_vus"
min = 60
unit = "V/us"
samples = 40
about = "Slew rate rising, 40 mismatch samples"

[[spec]]
name = "slew_fall_mismatch"
figure = "tran.slew_fall_vus"
min = 60
unit = "V/us"
samples = 40
about = "Slew rate falling, 40 mismatch samples"

[[spec]]
name = "supply_current_mismatch"
figure = "op.idd_ua"
max = 700
unit = "uA"
samples = 40
about = "Supply current, 40 mismatch samples"

[[spec]]
name = "offset_sigma"
figure = "op.vos_mv"
max = 3
unit = "mV"
samples = 40
statistic = "sigma"
about = "Input offset sigma, 40 mismatch samples at each corner"
corners = ["tt", "ss", "ff", "sf", "fs"]
reason = "the specification holds the binding figures over the process corners of cornerMOSlv at 1.2 V"
