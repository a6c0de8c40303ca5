* fc_ota unity-gain follower operating point bench

xdut vdd vss inp out out ibias fc_ota
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias {iref}
vin inp 0 {vcm}
cload out 0 {cload}

.control
op
let idd_ua = -i(vsup) * 1e6
let vos_mv = (v(out) - v(inp)) * 1e3
print idd_ua
print vos_mv
.endc
.end
