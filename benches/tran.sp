* fc_ota unity-gain follower slew bench
* Slew rate is the slope between 20 % and 80 % of the 0.45 V to 0.75 V step.

xdut vdd vss inp out out ibias fc_ota
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias 10u
vin inp 0 pulse(0.45 0.75 100n 100p 100p 400n 1u)
cload out 0 2p

.control
* A 0.5 ns step holds the slew rates within 0.5 % of a 50 ps step at tt and ss, in a seventh
* of the time
tran 50p 1u 0 0.5n
* Each edge is searched from its own input step on, so ringing after the rising
* edge is never taken for the falling one.
meas tran t_rise_20 when v(out)=0.51 rise=1 td=100n
meas tran t_rise_80 when v(out)=0.69 rise=1 td=100n
meas tran t_fall_80 when v(out)=0.69 fall=1 td=500n
meas tran t_fall_20 when v(out)=0.51 fall=1 td=500n
let slew_rise_vus = 0.18 / (t_rise_80 - t_rise_20) / 1e6
let slew_fall_vus = 0.18 / (t_fall_20 - t_fall_80) / 1e6
print slew_rise_vus
print slew_fall_vus
.endc
.end
