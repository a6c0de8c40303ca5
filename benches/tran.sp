* fc_ota unity-gain follower slew bench
* Slew rate is the slope between 20 % and 80 % of the step from vlow to vhigh.

xdut vdd vss inp out out ibias fc_ota
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias {iref}
vin inp 0 pulse({vlow} {vhigh} 100n 100p 100p 400n 1u)
cload out 0 {cload}

* The control section can't read .param values, so the step's ends are carried into it
* on two unloaded sources
vlevel_low level_low 0 {vlow}
vlevel_high level_high 0 {vhigh}

.control
* A 0.5 ns step holds the slew rates within 0.5 % of a 50 ps step at tt and ss, in a seventh
* of the time
tran 50p 1u 0 0.5n

* LEVELS
let low = v(level_low)[0]
let high = v(level_high)[0]
let level_20 = low + 0.2 * (high - low)
let level_80 = low + 0.8 * (high - low)

* Each edge is searched from its own input step on, so ringing after the rising
* edge is never taken for the falling one.
meas tran t_rise_20 when v(out)=$&level_20 rise=1 td=100n
meas tran t_rise_80 when v(out)=$&level_80 rise=1 td=100n
meas tran t_fall_80 when v(out)=$&level_80 fall=1 td=500n
meas tran t_fall_20 when v(out)=$&level_20 fall=1 td=500n
let slew_rise_vus = (level_80 - level_20) / (t_rise_80 - t_rise_20) / 1e6
let slew_fall_vus = (level_80 - level_20) / (t_fall_20 - t_fall_80) / 1e6
print slew_rise_vus
print slew_fall_vus
.endc
.end
