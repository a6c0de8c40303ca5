# Designer's choices for fc_ota: targets, group geometry and bias points, and the settings of
# the genetic algorithm. Lengths and finger widths in um, currents in uA.
cell = "fc_ota"

# PLAN TARGETS
[target]
gbw_mhz = 115          # at the corner given by gbw_corner
gbw_corner = "ss"
gain_db = 57           # at the lowest of the five process corners
phase_margin_deg = 65  # at the corner of highest GBW
slew_vus = 55          # at the corner of least current
supply_ua = 540        # at the corner of most current
offset_mv = 2.2        # sigma
output_pf = 0.25       # device and wiring capacitance at the output
headroom_mv = 50       # over vdss for every stack device

# GROUPS
# gm_id is read at gm_id_corner; it sets the current density of the group
# The pair near weak inversion: the gain rises with its gm/ID, because the cascode current
# follows the tail and the output resistance falls with it
[group.input]
l = 1
finger_width = 6
gm_id = 24
gm_id_corner = "ss"

[group.tail]
l = 1
finger_width = 4
gm_id = 13
gm_id_corner = "tt"

[group.source]
l = 1
finger_width = 8
gm_id = 10
gm_id_corner = "tt"

# Cascodes at 6 um fingers, so that the genetic algorithm can widen them by up to 48 %
# without reaching the 10 um bound
[group.pcascode]
l = 0.5
finger_width = 6
gm_id = 12
gm_id_corner = "tt"

# The boosters carry the gain of the NMOS side, so its cascodes are short and near weak
# inversion, which leaves room at the 0.45 V end of the output range
[group.ncascode]
l = 0.35
finger_width = 6
gm_id = 16
gm_id_corner = "tt"

# The mirror's drain sits at vref, so its saturation voltage must stay well under it
[group.mirror]
l = 1
finger_width = 3.5
gm_id = 8
gm_id_corner = "tt"

# Booster fingers at 2 um, a width that the characterisation sweep already holds
[group.booster_pair]
l = 0.5
finger_width = 2
gm_id = 18
gm_id_corner = "tt"

[group.booster_load]
l = 1
finger_width = 2
gm_id = 8
gm_id_corner = "tt"

[group.booster_cascode]
l = 0.5
finger_width = 2
gm_id = 14
gm_id_corner = "tt"

# BOOSTERS
# The booster's unity-gain frequency into the cascode's gate, over the GBW target
[booster]
unity_ratio = 1.5
branch_ratio = 1     # current of each booster cascode branch over each input device's
bias_cap_ua = 100    # bias branches, reference and both boosters together, at ff

# CURRENTS
[current]
source_ratio = 1.25    # each source current over ID5 at the corner of least ratio, at least 1.2 (O1)

# BIAS GENERATOR
# Each reference device has the length and finger width of the device it biases.
# The pcascode diode runs at a fraction of the cascode's W/L per uA (O5). MB7 and MB8 are a
# replica of the NMOS cascode's source: MB8 sets vref, where the boosters hold low1 and low2.
# MB2, MB4 and MB6 are single-finger copies of their references.
[bias]
pcascode_diode_ratio = 13   # MPC W/L per uA over MB5 W/L per uA
diode_l = 1                 # length of MB5
vref_v = 0.27               # cascode source voltage at tt
replica_l = 2               # length of MB8

# GENETIC ALGORITHM
[ga]
bits = 6
population = 24
generations = 16
stall_generations = 5
seed = 2
# all five process corners, because sf and fs bind the boosters' headroom
corners = ["tt", "ss", "ff", "sf", "fs"]
parasitics = "designs/fc_ota/parasitics.toml"

[ga.targets]
gain_db = 57
gbw_mhz = 115
slew_vus = 55

# GBW and slew rate have floors below, so gain leads the sum
[ga.weights]
gain = 3
swing = 0.5   # the gain with the output at 0.45 V and 0.75 V
gbw = 0.5
slew = 0.5

# Every binding row of the specification is a floor or a ceiling here, with margin. Gain has
# the 1 dB asked of the schematic plus 0.6 dB, the spread over 40 mismatch samples at tt of
# the plain block's signoff run at a864fa1 (54.40 dB nominal, 53.83 dB least). Phase margin
# is read with the fitted wiring capacitance of ga.parasitics, which came out 0.32 deg over
# the extracted layout at ff on the hand sizes of the first boosted trial, so its floor adds
# that and the 0.9 deg mismatch spread of the same plain run to the specification's 60 deg.
# On the committed design the fit reads 0.64 deg over (doc/runs/parasitic_check_fc_ota.toml).
# Slew rate, read with the same wiring, adds to its 40 V/us the 3.4 V/us by which the least
# falling edge of 40 samples at tt lay under the nominal one on the equation-only design's
# schematic (doc/runs/plan_fc_ota_sim.txt). GBW keeps a floor above its limit, so that gain
# is not bought with it.
[ga.constraints]
gain_db = 55.6
phase_margin_deg = 61.5
supply_ua = 560
gbw_mhz = 108
slew_vus = 43.5
source_ratio = 1.2     # by finger count (O1)
booster_gain = 25      # each booster's DC gain, with margin over the 20 asked at every corner
settle_ns = 20         # worst edge of the settle bench, 5 ns inside the stretch row
