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
