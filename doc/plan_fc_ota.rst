Equation plan of fc_ota
=======================

``siktafold plan fc_ota`` is the first layer of the sizing method of "An Operational
Transconductance Amplifier Sizing Methodology with Genetic Algorithm-Based Optimization"
(sections III and IV, equations 1 to 12). It reads the design point from
``designs/fc_ota/point.toml``, the load, common mode, output range and reference current from
``signoff/fc_ota.specification.toml``, and the process terms from the characterisation
tables, and
writes ``build/fc_ota/plan.toml``: the W, L, finger width and finger count of every device,
each check with its value, and the estimates at every corner. The plan is a sizes file, so
the equation-only design runs through the netlist, the layout and the benches unchanged.
This design is also the equation-only design of the later study.

Sizing
------

The design point gives each group its length, finger width and gm/ID with the corner that
gm/ID is read at (B2). The committed point was chosen before the design search
existed, and is kept because the committed sizes are planned from it. For a new
specification, ``siktafold search`` chooses the point (``doc/sizing_from_specification.rst``).
The plan then sizes the block in this order:

- The input gm follows from the GBW target and the load at the GBW corner,
  gm_in = 2 pi GBW (CL + Cout), and the input current from gm/ID of the pair. The finger
  count is rounded up to an even number for the common-centroid layout.
- The tail carries the larger of twice the input current and the slew rate target times
  CL + Cout. Where the slew rate asks more, the pair carries half the tail at the lower
  gm/ID that keeps gm_in, so the GBW stays where it was. On the committed point the GBW
  asks 140 uA and the slew rate 123.75 uA, so the tail is set by the GBW.
- The tail is a mirror of MB1, which takes the 10 uA reference at the tail's current density.
  Its finger count sets ID5.
- Each source is a mirror of MB3 at the sources' current density, sized at
  ``current.source_ratio`` times ID5 at the corner of least ratio, at least 1.2 (O1).
- The cascodes and the mirror carry Isource - ID5/2 at their own gm/ID.
- MB2 and MB4 copy MB1, MB6 copies MB3, and every reference has the length and finger
  width of the device it biases. The PMOS cascode gate voltage comes from the diode MB5 at
  ``bias.pcascode_diode_ratio`` of the cascodes' W/L per microampere (O5).
- Each NMOS cascode's gate is driven by its booster. The booster's input gm is set by its
  unity-gain frequency, ``booster.unity_ratio`` times the GBW target, into the cascode's gate
  capacitance and the booster's own output drains. Its tail copies MB3 and its two sinks
  copy MB1, so both currents come in whole reference fingers (10 uA), and each sink carries
  the input device's current times 1 + ``booster.branch_ratio``. The input pair, the load
  and the booster cascodes take their finger counts from their own gm/ID at those currents.
- MB7 and MB8 are a replica of the cascode's source. MB7 runs at the booster cascodes'
  current density with its gate on its drain (vbnc), and MB8, whose gate is vbnc, runs
  below saturation under it. MB8's width puts vref, the voltage where the boosters hold
  low1 and low2, at ``bias.vref_v`` at tt.

The mirrors' outputs sit at other drain voltages than their diode references, so the
currents differ from the finger ratios by 5 % to 10 %. The plan therefore estimates the
GBW at its corner and raises the input gm by what it falls short, up to six passes, and then
takes the fewest source fingers that give the design's source ratio at every process
corner.

The input pair's gm/ID sets the gain more than any length does. The cascode current
follows the tail, and the output resistance falls with that current, so at a fixed GBW the
gain rises with gm/ID of the pair. The design point holds the pair at gm/ID 24 at ss, near
weak inversion. A search with the plan's estimator over the pair's gm/ID (18.2 to 24) and
length, the NMOS cascode and mirror lengths and gm/ID, the PMOS cascode gm/ID and the GBW
target found no choice above 54.7 dB at the lowest corner with 62 deg estimated at ff.
An NMOS cascode of 4 um and a mirror of 3 um gave 55.1 dB to 55.5 dB on the ac bench, but
their gate capacitance put the mirror poles below the GBW, which halved it (62 MHz to
68 MHz) and left 26 to 46 deg. That search was a scratch script that was not kept.

Estimates
---------

At each corner the plan solves the bias chain for the node voltages: the diode voltages of
MB1, MB3 and MB5, the replica's vref and vbnc, the mirrors' currents at their own VDS, the
tail, folding, mirror and cascode-source nodes, and booster 1's tail, sense and diode nodes
and the cascode gate voltage that it must deliver. Every device is read from the tables at its own current density,
VDS and VSB. A VDS or VSB outside the device's own table is read at the table's edge, and
the estimate notes the device and both voltages. For the first sizing the node voltages
agree with an operating point at tt within 2 mV. From these points:

- Gain is gm_in Rout with
  Rout = (gm2 + gmb2) rds2 (rds1 || rds_in) || (1 + Ab) (gm3 + gmb3) rds3 rds4, the corrected
  equation 6 with the paper's indices (O4) and the booster's DC gain Ab. A cascode's body
  transconductance is included because its source moves with the signal. Without it the
  estimate was 1.2 dB under the ac bench.
- Ab is gm of the booster's input device times its output resistance, the booster cascode's
  (gm + gmb) rds over the input device and sink in parallel, against the load's rds. The
  booster's unity-gain frequency is its input gm over the capacitance of the cascode's
  gate and the booster's output drains. The booster's input capacitance is added to the
  cascode's source node.
- GBW is gm_in/(2 pi (CL + Cout)), equation 3.
- Phase margin is read at the unity-gain crossing of an open loop in which half of the
  signal current passes the folding node alone and the other half the folding node, the
  mirror node and the mirror cascode's source. A low mirror pole thus halves the gain above
  it as well as turning its phase. The crossing is reported beside the GBW as
  ``unity_mhz``.
- Slew rate is min(ID5, 2 Isource - ID5)/(CL + Cout) (O1).
- Supply current is the reference, the three bias branches, the two sources and the two
  boosters, each of which draws its tail and both branches (G2). The bias branches and the
  boosters are also reported alone (``bias_supply_ua``).
- Offset sigma takes the threshold and current-factor mismatch of the kit's own mismatch
  library (3.9 mV um and 0.5 % um for sg13_lv_nmos, 2.2 mV um and 0.33 % um for
  sg13_lv_pmos, over the square root of the gate area) for the pair, the mirror and the
  sources, each scaled to the input by its gm or current over gm_in. A booster's own offset
  (its input pair and load) moves the mirror's drain, and reaches the input times
  gds4/gm_in.
- Headroom is VDS - vdss - 50 mV for every stack device at both ends of the output range,
  0.45 V and 0.75 V, the booster's tail, input, sink, cascode and load included. MNC1 is
  left out, because booster 1 holds low1 at vref whether MNC1 saturates or not, and its
  drain is the mirror's low-impedance input.
- The booster's output range (G1) is the room between the cascode's gate voltage and the
  ends of the booster's output, vdd less the load's vdss at the top and the sense node plus
  the booster cascode's vdss at the bottom, each with the 50 mV margin. It is read at both
  ends of the output range, with MNC at its quiescent current and at the source current,
  which MNC carries when its input device is off during a step.

The checks run in the order gbw, gain, phase_margin, slew, source_ratio, supply, headroom,
offset, booster_gain (at least 20), booster_range (at least 0 mV), booster_unity (the
booster's unity-gain frequency at least the GBW of the corner), booster_pole (at most the
pole at the cascode's source) and bias_supply (at most ``booster.bias_cap_ua``), against
the targets of the design point. The gain is judged at the lowest of the
five process corners, the phase margin at the corner of highest GBW, the slew rate and the
source ratio at the least, the supply current and the offset at the most, and the headroom
at the least over every stack device, both ends and the five corners. The plan names the
first check that fails and exits with status 1. A failed check stays open without failing
the command only while ``signoff/pending`` holds its row ``project:plan:CHECK`` and the
command is given ``--pending signoff/pending``, as ``make plan`` does.

Equation-only design
--------------------

From the design point as committed, the plan gives:

=========  ==========  ==========  ==============================================
Group      Fingers     W/L (um)    Bias
=========  ==========  ==========  ==============================================
input      36 x 6      216/1       gm/ID 24 at ss
tail       14 x 4      56/1        140 uA from the finger ratio
source     32 x 8      256/1       gm/ID 14 at tt, 160 uA from the finger ratio
pcascode   22 x 6      132/0.5     gm/ID 16 at tt
ncascode   5 x 6       30/0.35     gm/ID 16 at tt
mirror     3 x 3.5     10.5/1      gm/ID 8 at tt
MGS, MGR   5 x 2       10/0.5      booster input pair, gm/ID 18 at tt
MGL, MGK   2 x 2       4/1         booster load
MGT        2 x 8       16/1        booster tail, a copy of MB3
MGN, MGM   1 x 4       4/1         booster sinks, copies of MB1
MGC, MGD   1 x 2       2/0.5       booster cascodes on vbnc
MB3, MB6   2 x 8       16/1        source reference and its copy
MB5        1 x 2.1     2.1/1       PMOS cascode diode
MB7, MB8   2 x 2, 1    4/0.5,      replica of the cascode source, vref 0.27 V at tt
           x 0.77      0.77/2
=========  ==========  ==========  ==============================================

The source and the PMOS cascode run near weak inversion (gm/ID 14 and 16 at tt), so that
both keep their saturation margin with the output at 0.75 V, where 0.45 V is left across
the two. The diode ratio of 14 shares that 0.45 V between them. These choices were the
second of the attempts on the gain at the ends of the output range, recorded in
``doc/runs/gain_swing_attempts.md``. Before them the plan held the source at gm/ID 10 and
the PMOS cascode at 12 with a diode ratio of 13, and the gain at 0.75 V was 47.75 dB to
48.51 dB after extraction. The design point of that plan is kept as
``tests/cases/plan/fc_ota_dense_pmos.toml``.

The design was simulated on its schematic at every corner of the limits file by
``signoff sim signoff/fc_ota.toml ac tran op noise ac_swing settle --schematic -D
schematics=build/plan``, whose output is kept in ``doc/runs/plan_fc_ota_sim.txt``. The
plan's estimates are those of ``make plan`` on the tables of the characterisation run
recorded in ``doc/figures/characterisation/run.toml``. The estimates and the benches'
figures:

=======  ==============  ==============  ==============  ==============  ==============  ==========
Corner   Gain dB         GBW MHz         PM deg          SR V/us         IDD uA          Ab
         plan / bench    plan / bench    plan / bench    plan / bench    plan / bench    plan / bench
=======  ==============  ==============  ==============  ==============  ==============  ==========
tt       62.32 / 62.80   120.6 / 118.0   67.1 / 62.1     61.8 / 48.4     442.5 / 443.5   154 / 153
ss       62.47 / 62.96   116.5 / 114.0   67.5 / 62.6     59.2 / 46.3     425.8 / 426.3   145 / 142
ff       62.25 / 62.72   125.4 / 122.8   66.7 / 61.4     64.5 / 50.5     460.0 / 461.1   164 / 163
sf       62.32 / 62.79   118.6 / 116.2   67.6 / 62.7     60.5 / 47.4     442.0 / 442.9   153 / 151
fs       62.36 / 62.85   123.0 / 120.1   66.6 / 61.4     63.1 / 49.5     443.2 / 444.1   156 / 155
ss_hot   53.79 / 54.57   90.6 / 86.7     67.9 / 63.1     62.4 / 45.3     426.3 / 426.4   56 / 61
ff_cold  65.36 / 66.09   155.4 / 153.6   66.0 / 60.4     62.4 / 49.7     469.9 / 470.9   227 / 226
=======  ==============  ==============  ==============  ==============  ==============  ==========

The bench's slew rate is the smaller edge, and Ab is booster 2's gain on the ac bench. The
booster's unity-gain frequency is estimated at 207 MHz to 211 MHz at the five corners, its
output range keeps 141 mV or more, and the bias branches and boosters draw 85.8 uA at ff.

On the schematic, the equation-only design meets every binding row of the specification at
the five corners and over 40 mismatch samples: 62.72 dB least gain (62.16 dB over the
samples), 61.36 deg at ff (60.74 deg over the samples), 113.9 MHz, 46.3 V/us, 461.1 uA and
an offset sigma of 1.24 mV. It also meets the project row of gain at the ends of the output
range (57.69 dB at ff with the output at 0.75 V) and the stretch rows of gain (60 dB) and
noise (9.34 nV/rtHz at ss), and misses the GBW of the ss_hot extreme (86.7 MHz). Its phase
margin keeps less than 2 deg over the limit on the schematic, which is what the genetic
algorithm has to win back. The plan's own checks fail on headroom only, which stands as a
pending row.

Where the estimates and the benches part
----------------------------------------

- Gain at the five corners is 0.47 dB to 0.49 dB under the bench, and the supply current
  within 1.1 uA. ``tests/test_08_plan.py`` holds the gain within 1.5 dB at tt and ss (O4),
  the supply within 6 uA and the booster currents within 1.5 uA at tt and ff (G2), and the
  booster's gain and unity-gain frequency within 25 % of a bench that opens booster 2 at
  its input.
- The GBW estimate is 2.1 % to 2.4 % over the bench at the five corners.
- The phase margin estimate is 4.8 to 5.4 deg over the bench at the five corners. On the
  previous design choices it was 5.3 to 6.1 deg over, and with an ideal boost of 140 in
  place of both boosters the ac bench read 0.7 deg over the real boosters then, so most of
  the gap lies in the main amplifier's poles at the shorter cascode lengths, which the
  open-loop model does not follow. That comparison was a scratch run that was not kept. The
  test of the phase margin against the bench holds the plain topology within 4 deg and
  lists the boosted one as a miss.
- The slew estimate is 27 % to 28 % over the bench, because the bench reads the slope
  between 20 % and 80 % of the step, which holds the start of small-signal settling.
- At ss_hot the booster's gain falls to about 60, and the gain of the block to 54.57 dB.
  The extremes bind no row.
- The headroom check fails at 0.45 V on MNC2, 33 mV to 38 mV short at every corner. The
  boosters hold the gain at 0.45 V (65.58 dB least on the schematic) although MNC2 is near
  the edge of saturation there. At 0.75 V the source keeps 2.5 mV to 6.0 mV and MPC2 44 mV
  to 48 mV over their margins.
