* fc_ota booster gain bench
* The open-loop ac bench of ac.sp, read at each gain booster. The gain is taken from the
* booster's output over the cascode source that it senses.

xdut vdd vss inp inn out ibias fc_ota
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias {iref}
vcm cm 0 {vcm}
vin inp cm dc 0 ac 1
lfb out fb 1e9
vfb fb inn 0
cac inn 0 1e9
cload out 0 {cload}

.control
ac dec 40 1 10g
let boost1 = mag(v(xdut.g1)) / mag(v(xdut.low1))
let boost2 = mag(v(xdut.g2)) / mag(v(xdut.low2))
meas ac booster_gain_1 find boost1 at=10
meas ac booster_gain_2 find boost2 at=10
.endc
.end
