* fc_ota open-loop ac bench with booster 2 opened at its sensing input
* The test's copy of the cell has XMGS2's gate on bx2, which a large inductor holds at low2 at
* DC and an ac source drives above a few mHz, so v(g2)/v(bx2) is the booster's own gain into
* the cascode gate that it loads.
xdut vdd vss inp inn out ibias fc_ota
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias 10u
vcm cm 0 0.6
vin inp cm dc 0
lfb out fb 1e9
vfb fb inn 0
cac inn 0 1e9
cload out 0 2p

.control
ac dec 40 1 10g
let booster = mag(v(xdut.g2)) / mag(v(xdut.bx2))
meas ac booster_dc find booster at=10
meas ac booster_unity_hz when booster=1
let booster_unity_mhz = booster_unity_hz / 1e6
print booster_dc
print booster_unity_mhz
.endc
.end
