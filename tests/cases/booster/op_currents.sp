* fc_ota follower operating point with the booster currents and nodes
xdut vdd vss inp out out ibias fc_ota
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias 10u
vin inp 0 0.6
cload out 0 2p

.control
op
let idd_ua = -i(vsup) * 1e6
let booster_tail_ua = abs(@n.xdut.xmgt2.nsg13_lv_pmos[ids]) * 1e6
let booster_sink_ua = abs(@n.xdut.xmgn2.nsg13_lv_nmos[ids]) * 1e6
let booster_branch_ua = abs(@n.xdut.xmgl2.nsg13_lv_pmos[ids]) * 1e6
let gate_v = v(xdut.g2)
let low_v = v(xdut.low2)
let vref_v = v(xdut.vref)
print idd_ua
print booster_tail_ua
print booster_sink_ua
print booster_branch_ua
print gate_v
print low_v
print vref_v
.endc
.end
