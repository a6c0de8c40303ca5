# A small sweep for the characterisation tests
[sweep.tiny]
lengths = [0.5, 1]
vds = [0.3, 0.6]
vsb = [0, 0.3]
vgs = [0.1, 0.8, 0.05]
fingers = 4
finger_widths = [2, 10]
cells = []
conditions = [["tt", 27]]
max_points = 1000

[sweep.too_many]
lengths = [0.5, 1]
vds = [0.3, 0.6]
vsb = [0, 0.3]
vgs = [0.1, 0.8, 0.05]
fingers = 4
finger_widths = [2, 10]
cells = []
conditions = [["tt", 27]]
max_points = 479

[sweep.no_lengths]
vds = [0.6]
vsb = [0]
vgs = [0.1, 0.8, 0.05]
fingers = 4
finger_widths = [2]
cells = []
conditions = [["tt", 27]]
max_points = 1000

[sweep.bad_corner]
lengths = [1]
vds = [0.6]
vsb = [0]
vgs = [0.1, 0.8, 0.05]
fingers = 4
finger_widths = [2]
cells = []
conditions = [["typical", 27]]
max_points = 1000

# One VSB axis for each device, 60 NMOS and 90 PMOS points
[sweep.vsb_per_device]
lengths = [1]
vds = [0.05, 0.3]
vsb = {nmos = [0, 0.45], pmos = [0, 0.3, 0.6]}
vgs = [0.1, 0.8, 0.05]
fingers = 4
finger_widths = [2]
cells = []
conditions = [["tt", 27]]
max_points = 150

[sweep.vsb_per_device_too_many]
lengths = [1]
vds = [0.05, 0.3]
vsb = {nmos = [0, 0.45], pmos = [0, 0.3, 0.6]}
vgs = [0.1, 0.8, 0.05]
fingers = 4
finger_widths = [2]
cells = []
conditions = [["tt", 27]]
max_points = 149

[sweep.vsb_no_pmos]
lengths = [1]
vds = [0.3]
vsb = {nmos = [0, 0.45]}
vgs = [0.1, 0.8, 0.05]
fingers = 4
finger_widths = [2]
cells = []
conditions = [["tt", 27]]
max_points = 1000

[sweep.vsb_other_device]
lengths = [1]
vds = [0.3]
vsb = {nmos = [0], pmos = [0], npn = [0]}
vgs = [0.1, 0.8, 0.05]
fingers = 4
finger_widths = [2]
cells = []
conditions = [["tt", 27]]
max_points = 1000

[sweep.vsb_pmos_past_the_top]
lengths = [1]
vds = [0.3]
vsb = {nmos = [0, 0.45], pmos = [0, 1.21]}
vgs = [0.1, 0.8, 0.05]
fingers = 4
finger_widths = [2]
cells = []
conditions = [["tt", 27]]
max_points = 1000

[sweep.vsb_nmos_garbled]
lengths = [1]
vds = [0.3]
vsb = {nmos = [0, "0.45"], pmos = [0]}
vgs = [0.1, 0.8, 0.05]
fingers = 4
finger_widths = [2]
cells = []
conditions = [["tt", 27]]
max_points = 1000

[sweep.vsb_pmos_falling]
lengths = [1]
vds = [0.3]
vsb = {nmos = [0], pmos = [0.3, 0]}
vgs = [0.1, 0.8, 0.05]
fingers = 4
finger_widths = [2]
cells = []
conditions = [["tt", 27]]
max_points = 1000

[sweep.vds_under_50mv]
lengths = [1]
vds = [0.049, 0.3]
vsb = [0]
vgs = [0.1, 0.8, 0.05]
fingers = 4
finger_widths = [2]
cells = []
conditions = [["tt", 27]]
max_points = 1000
