* fc_ota follower output level
xdut vdd vss inp out out ibias fc_ota
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias 10u
vin inp 0 0.6
cload out 0 2p

.control
op
let out_v = v(out)
print out_v
.endc
.end
