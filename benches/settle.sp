* fc_ota unity-gain follower settling bench
* Settling time to 0.1 % of the step from vlow to vhigh, rising and falling edge.

xdut vdd vss inp out out ibias fc_ota
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias {iref}
vin inp 0 pulse({vlow} {vhigh} 100n 100p 100p 1u 2u)
cload out 0 {cload}

* The control section can't read .param values, so the step's ends are carried into it
* on two unloaded sources
vlevel_low level_low 0 {vlow}
vlevel_high level_high 0 {vhigh}

.control
* A 200 ps step holds the figures within 0.06 ns of a 50 ps step at tt, ss and ff, in a
* quarter of the time
tran 10p 2.2u 0 200p

* FINAL VALUES
* Each edge settles towards the output's own level at the end of its 1 us window, so the
* follower's offset and finite gain are not read as error. A tail much slower than 100 ns
* is still moving there, so the level is read off and the figure short.
meas tran final_rise find v(out) at=1100n
meas tran final_fall find v(out) at=2100n
let band = 1e-3 * (v(level_high)[0] - v(level_low)[0])
let error_rise = abs(v(out) - final_rise) - band
let error_fall = abs(v(out) - final_fall) - band

* LAST EXIT FROM THE BAND
* An output that never leaves the band has no crossing, so the measure fails and voids the run
meas tran t_rise_out when error_rise=0 cross=LAST from=100n to=1100n
meas tran t_fall_out when error_fall=0 cross=LAST from=1100.1n to=2100n

* An output still outside the band in the last 100 ns of its window has not settled. Its
* figure is left unprinted, so that the run fails rather than reading the window's end.
meas tran tail_rise max error_rise from=1000n to=1100n
meas tran tail_fall max error_fall from=2000n to=2100n
if tail_rise < 0
  let settle_rise_ns = (t_rise_out - 100n) * 1e9
  print settle_rise_ns
else
  echo settle_rise_ns: the output has not settled within its window
end
if tail_fall < 0
  let settle_fall_ns = (t_fall_out - 1100.1n) * 1e9
  print settle_fall_ns
else
  echo settle_fall_ns: the output has not settled within its window
end
.endc
.end
