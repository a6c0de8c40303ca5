* fc_ota follower operating point with the input at the low end of the step
xdut vdd vss inp out out ibias fc_ota
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias {iref}
vin inp 0 {vlow}
cload out 0 {cload}

.control
op
let idd_ua = -i(vsup) * 1e6
let tail_v = v(xdut.tail)
let tail_ua = @n.xdut.xmtail.nsg13_lv_nmos[ids] * 1e6
print idd_ua
print tail_v
print tail_ua
.endc
.end
