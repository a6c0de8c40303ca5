* fc_ota open-loop ac bench with the output held at {vout}
* A DC source in series with the loop inductor sets the output away from the
* common mode, so the gain is read at the ends of the output range.

xdut vdd vss inp inn out ibias fc_ota
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias {iref}
vcm cm 0 {vcm}
vin inp cm dc 0 ac 1
lfb out fb 1e9
vshift fb inn {vout - vcm}
cac inn 0 1e9
cload out 0 {cload}

.control
op
let out_level_v = v(out)
print out_level_v
ac dec 40 1 10g
let gain = db(v(out))
meas ac gain_swing_db find gain at=10
print gain_swing_db
.endc
.end
