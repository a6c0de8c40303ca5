* fc_ota follower step for the datasheet, on the tran bench's step
* The waveforms are written to step.txt in the run folder.

xdut vdd vss inp out out ibias fc_ota
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias {iref}
vin inp 0 pulse({vlow} {vhigh} 100n 100p 100p 400n 1u)
cload out 0 {cload}

.control
tran 50p 1u 0 0.5n
wrdata step.txt v(out) v(inp)
let out_final = v(out)[length(v(out)) - 1]
print out_final
.endc
.end
