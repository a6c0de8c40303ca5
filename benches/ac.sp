* fc_ota open-loop ac bench
* The loop is closed at DC through a large inductor, so the output sits at the
* common mode, and opened above a few mHz.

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
let gain = db(v(out))
let phase = 180 / pi * cph(v(out))
meas ac gain_db find gain at=10
meas ac ugf when gain=0
meas ac phase_ugf find phase when gain=0
let gbw_mhz = ugf / 1e6
let pm_deg = 180 + phase_ugf
print gain_db
print gbw_mhz
print pm_deg
.endc
.end
