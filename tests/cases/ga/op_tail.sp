* fc_ota operating point bench that also prints the tail current

xdut vdd vss inp out out ibias fc_ota
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias 10u
vin inp 0 0.6
cload out 0 2p

.control
op
let idd_ua = -i(vsup) * 1e6
let vos_mv = (v(out) - v(inp)) * 1e3
print idd_ua
print vos_mv
* drain current of the tail device inside the cell
let tail_ua = @n.xdut.xmtail.nsg13_lv_nmos[ids] * 1e6
print tail_ua
.endc
.end
