Crossing report of fc_ota
=========================

CI judges fc_ota at the five process corners at 1.2 V and 27 C, over mismatch at tt, and
prints the two extremes ss at 1.08 V and 125 C and ff at 1.32 V and -40 C. The crossings of
the table below are run once outside CI by ``siktafold crossings fc_ota`` on the extracted
netlist of the committed layout (``signoff extract signoff/fc_ota.toml fc_ota`` writes it to
``build/extracted/``). At each crossing the command runs the op, ac, tran and settle benches
of sign-off, reads every transistor's VDS and saturation voltage from an op run, and names
each schematic device whose worst finger has |VDS| under its saturation voltage. The block
has no resistor or capacitor of its own, so the crossings of passives against transistors do
not apply.

=============  =======  ======  ======  ====  ===============================================
Crossing       Process  Supply  Temp    Iref  Why
=============  =======  ======  ======  ====  ===============================================
ss_1v08        ss       1.08 V  27 C    1     process at low supply
ss_1v32        ss       1.32 V  27 C    1     process at high supply
ff_1v08        ff       1.08 V  27 C    1     process at low supply
ff_1v32        ff       1.32 V  27 C    1     process at high supply
ss_1v08_cold   ss       1.08 V  -40 C   1     slow and cold, least headroom for tail and pair
ff_1v08_hot    ff       1.08 V  125 C   1     fast and hot at low supply, least intrinsic gain
sf_1v08_hot    sf       1.08 V  125 C   1     skewed and hot at low supply
fs_1v08_hot    fs       1.08 V  125 C   1     skewed and hot at low supply
tt_iref_high   tt       1.2 V   27 C    1.2   reference current 20 % high
tt_iref_low    tt       1.2 V   27 C    0.8   reference current 20 % low
=============  =======  ======  ======  ====  ===============================================

The run
-------

The record is ``doc/runs/crossings_fc_ota.txt``, made by ``siktafold crossings fc_ota`` on
the committed design after the mend below. The limits are the specification's: 54 dB,
100 MHz, 60 deg, 40 V/us on each edge and 600 uA.

=============  =======  =======  ======  ========  ========  ======  =========
Crossing       Gain dB  GBW MHz  PM deg  SR+ V/us  SR- V/us  IDD uA  Settle ns
=============  =======  =======  ======  ========  ========  ======  =========
ss_1v08        57.62    110.8    62.35   59.2      49.0      525.0   10.08
ss_1v32        64.08    114.3    63.25   60.2      49.5      559.0   10.09
ff_1v08        57.45    117.9    61.16   61.7      52.4      559.1   12.50
ff_1v32        63.99    121.4    61.90   62.9      52.9      591.5   12.68
ss_1v08_cold   59.05    136.2    60.55   60.9      48.3      511.2   9.22
ff_1v08_hot    53.26    86.5     64.15   53.5      48.0      573.2   33.56
sf_1v08_hot    53.32    85.1     63.48   53.1      47.6      557.5   16.20
fs_1v08_hot    53.02    85.3     63.59   53.4      48.0      557.2   26.43
tt_iref_high   60.54    131.3    61.01   71.2      60.4      662.5   11.26
tt_iref_low    62.17    99.1     63.96   50.4      41.3      454.8   12.20
=============  =======  =======  ======  ========  ========  ======  =========

Settling is the slower edge to 0.1 % of the follower's step. Misses:

- At 1.08 V and 125 C the gain is 53.02 dB to 53.32 dB and the GBW 85.1 MHz to 86.5 MHz at
  ff, sf and fs, under 54 dB and 100 MHz. The fixed reference current gives less gm when
  hot, and the stretch extreme ss at 1.08 V and 125 C misses the same two rows in every
  sign-off run (53.12 dB and 84.47 MHz). This is the gap that the specification leaves to a
  later variant of the block.
- With the reference current 20 % high the supply current is 662.5 uA, over 600 uA, because
  every branch is a mirror of it.
- With the reference current 20 % low the GBW is 99.1 MHz.
- At -40 C the phase margin fails, just under 60 deg, at ff at 1.08 V and 1.2 V and at fs at
  1.08 V, crossings that the table does not hold. At 125 C the GBW miss holds at 1.2 V as
  well as at 1.08 V, and at 1.2 V the gain misses with the output at 0.75 V.

Every other row is met at every crossing. The phase margin is least at ss, 1.08 V and -40 C
of the crossings in the table (60.55 deg), and the settling time is longest at ff, 1.08 V
and 125 C (33.6 ns), where the wider NMOS cascodes slow the doublet of booster 1. No row
judges settling at the crossings.

Devices out of saturation:

- MB8 at every crossing, by design: it runs below saturation to set vref.
- MNC1 at ff at both supplies (8 mV and 12 mV), and at the three hot crossings (91 mV to
  205 mV). Its drain is the mirror's gate, one VGS of the mirror, and its source sits at
  vref, which rises by about 90 mV from 27 C to 125 C with MB8's channel resistance, so
  mir - vref falls to 35 mV to 100 mV there. No sizing gives MNC1 its saturation voltage
  there without taking the mirror's headroom (``doc/runs/crossing_mend_attempts.md``).
  Booster 1 holds low1 at vref with MNC1 in triode, and the mirror's gate is a
  low-impedance node, so the gain does not rest on it.

Each booster's output devices (the load MGL and the cascode MGC) keep at least 54 mV of room
to saturation at every crossing, so neither booster sits at a rail.

The mend
--------

The first run, on the design signed off before the mend, found booster 1 at its top rail at
1.08 V and 125 C at ff, sf and fs (MGL1 93 mV to 131 mV out of saturation), and booster 2
at sf and fs (MGL2 -56 mV and -2 mV). A booster at its rail no longer regulates its cascode,
so we counted the block as not working there. The booster gains on the booster bench were
3.4 to 6.0 for booster 1 and 11.1 to 39.9 for booster 2 at those crossings, against 20.

``doc/runs/crossing_mend_attempts.md`` traces the cause and records fifteen attempts on the
schematic. Booster 1 rails because MNC1 is deep in triode and needs a gate voltage above the
booster's ceiling, vdd less the saturation voltage of its load MGL. Booster 2 rails on its
output range alone, because vref and MGL's saturation voltage both rise when hot. Wider
booster loads or a lower vref alone were not enough. The mend widens the NMOS cascode
fingers from 3.19 um to 7.97 um, so each cascode needs less gate voltage, and the booster
load fingers from 1.06 um to 2 um, which lowers their saturation voltage. Both are vectors of
the genetic algorithm's chromosome (ncascode 010101, booster_load 000000), so the committed
sizes are the run's best chromosome with those two vectors set, decoded around the plan by
``make decode`` (``siktafold decode fc_ota --run fc_ota --replan --set ncascode=010101
--set booster_load=000000``).

After the mend the boosters' gains at ff, sf and fs at 1.08 V and 125 C are 55.8 to 72.2
for booster 1 and 75.4 to 103.5 for booster 2, on the extracted block. Two project rows of
``signoff/fc_ota.toml``, ``booster_gain_hot_1`` and ``booster_gain_hot_2``, hold each
booster's gain at 20 or more there in every ``signoff run``, so CI fails if a later sizing
lets a booster rail again. On the design before the mend both rows fail.

The mend cost phase margin. After extraction the least phase margin at 1.2 V is 61.56 deg at
ff (62.42 deg before), 61.81 deg over mismatch (62.81 deg), and the GBW at ss is 112.66 MHz
(114.77 MHz). The gain at 1.08 V and 125 C rose by about 0.4 dB to 1.5 dB, and the stretch
extreme ss at 1.08 V and 125 C from 51.22 dB to 53.12 dB.
