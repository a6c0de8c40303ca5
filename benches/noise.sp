* fc_ota unity-gain follower input noise bench

xdut vdd vss inp out out ibias fc_ota
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias {iref}
vin inp 0 dc {vcm} ac 1
cload out 0 {cload}

.control
noise v(out) vin lin 1 1meg 1meg
setplot noise1
let vn_1mhz_nv = inoise_spectrum * 1e9
print vn_1mhz_nv
.endc
.end
