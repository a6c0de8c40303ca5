* fc_ota open-loop gain and phase for the datasheet, on the ac bench's loop
* The figures are written to bode.txt in the run folder.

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
wrdata bode.txt gain phase
meas ac gain_db find gain at=10
print gain_db
.endc
.end
