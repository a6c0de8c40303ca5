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
- MB1 and every device it sets (MB2, MB4, MTAIL and the booster sinks) take one scale on
  their length and finger width, the least on a grid of 0.25 that holds the bias mirrors'
  share of the supply current's mismatch sigma to 1.6 % (``SUPPLY_SIGMA_MAX``). Forty
  samples reach about 2.5 sigma, so the worst of them stays within 4 % of the nominal
  supply. Each mirror device adds the supply current that it sets times its gm/ID times its
  threshold sigma from the kit's mismatch library, with its current-factor sigma beside it.
  A reference sets all that its copies set, so MB1 sets everything but MB3's branch and MB2
  sets MB3 with its copies. MTAIL sets none, because the tail is drawn from the sources. The
  W/L stays as planned, so the currents do not change. MB3's family keeps its size, because
  its copies are the sources on the folding nodes, whose pole sets the phase margin. The
  scale stops at the finger width bound of 10 um, and where the budget is still missed there
  the check ``supply_sigma`` fails.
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
- Slew rate is min(ID5, 2 Isource - ID5)/(CL + Cout) (O1), with ID5 and Isource solved
  with both inputs at the low end of the follower's step (M4). The falling edge ends there
  and the rising one starts there, and the tail node sits one VGS under vlow, where MTAIL
  can leave saturation. The tail voltage and current there are reported as ``tail_low_v``
  and ``tail_low_ua``.
- Supply current is the reference, the three bias branches, the two sources and the two
  boosters, each of which draws its tail and both branches (G2). The bias branches and the
  boosters are also reported alone (``bias_supply_ua``). The bias mirrors' share of its
  sigma over mismatch is reported as ``supply_sigma_pct``.
- Offset sigma takes the threshold and current-factor mismatch of the kit's own mismatch
  library (3.9 mV um and 0.5 % um for sg13_lv_nmos, 2.2 mV um and 0.33 % um for
  sg13_lv_pmos, over the square root of the gate area) for the pair, the mirror and the
  sources, each scaled to the input by its gm or current over gm_in. A booster's own offset
  (its input pair and load) moves the mirror's drain, and reaches the input times
  gds4/gm_in.
- Headroom is VDS - vdss - 50 mV for every stack device at both ends of the output range,
  0.45 V and 0.75 V, the booster's tail, input, sink, cascode and load included. At 0.45 V
  the inputs are taken at 0.45 V as the follower leaves them, and at 0.75 V at the common
  mode as the swing bench holds them. MNC1 is
  left out, because booster 1 holds low1 at vref whether MNC1 saturates or not, and its
  drain is the mirror's low-impedance input.
- The booster's output range (G1) is the room between the cascode's gate voltage and the
  ends of the booster's output, vdd less the load's vdss at the top and the sense node plus
  the booster cascode's vdss at the bottom, each with the 50 mV margin. It is read at both
  ends of the output range, with MNC at its quiescent current and at the source current,
  which MNC carries when its input device is off during a step.

The checks run in the order gbw, gain, phase_margin, slew, source_ratio, supply, headroom,
offset, supply_sigma (at most 1.6 % at tt), booster_gain (at least 20), booster_range (at least 0 mV), booster_unity (the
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
input      34 x 6      204/1       gm/ID 24 at ss
tail       14 x 10     140/2.5     140 uA from the finger ratio
source     33 x 8      264/1       gm/ID 14 at tt, 165 uA from the finger ratio
pcascode   23 x 6      138/0.5     gm/ID 16 at tt
ncascode   5 x 6       30/0.35     gm/ID 16 at tt
mirror     4 x 3.5     14/1        gm/ID 8 at tt
MGS, MGR   5 x 2       10/0.5      booster input pair, gm/ID 18 at tt
MGL, MGK   2 x 2       4/1         booster load
MGT        2 x 8       16/1        booster tail, a copy of MB3
MGN, MGM   1 x 10      10/2.5      booster sinks, copies of MB1
MGC, MGD   1 x 2       2/0.5       booster cascodes on vbnc
MB1, MB2,  1 x 10      10/2.5      NMOS reference and its copies, scale 2.5
MB4
MB3, MB6   2 x 8       16/1        source reference and its copy
MB5        1 x 2.08    2.08/1      PMOS cascode diode
MB7, MB8   2 x 2, 1    4/0.5,      replica of the cascode source, vref 0.27 V at tt
           x 0.77      0.77/2
=========  ==========  ==========  ==============================================

At the tail's own geometry (1 um, 4 um fingers) the bias mirrors' supply sigma is 3.5 % of
the plan's supply, 2.4 % at a scale of 1.5, 1.8 % at 2 and 1.65 % at 2.25. The grid ends at
2.5, where the finger width reaches 10 um, with 1.51 % at the plan's first sizing and
1.49 % at the solved currents. MB1 and MB2 take 45 % and 35 % of that variance and MB3
19 %. The longer tail moves ID5 closer to its finger ratio, so the GBW pass and the source
ratio pass give the pair 34 fingers and the sources 33, where the tail of 1 um gave 36 and
32.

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
schematics=build/plan`` and the booster bench, whose output is kept in
``doc/runs/plan_fc_ota_sim.txt``. The plan's estimates are those of ``make plan`` on the
tables of the characterisation run recorded in ``doc/figures/characterisation/run.toml``.
The estimates and the benches' figures:

=======  ==============  ==============  ==============  ==============  ==============  ==========
Corner   Gain dB         GBW MHz         PM deg          SR V/us         IDD uA          Ab
         plan / bench    plan / bench    plan / bench    plan / bench    plan / bench    plan / bench
=======  ==============  ==============  ==============  ==============  ==============  ==========
tt       62.42 / 62.95   121.1 / 118.6   66.9 / 61.9     59.4 / 50.3     449.4 / 449.0   160 / 160
ss       62.51 / 63.07   117.8 / 115.5   67.2 / 62.3     57.0 / 48.6     436.4 / 435.9   149 / 147
ff       62.39 / 62.90   124.9 / 122.4   66.5 / 61.1     61.5 / 51.9     463.1 / 462.3   172 / 172
sf       62.42 / 62.96   119.4 / 117.2   67.2 / 62.4     58.3 / 49.4     449.5 / 449.0   157 / 156
fs       62.44 / 62.97   123.0 / 120.2   66.5 / 61.3     60.4 / 51.1     449.5 / 448.9   163 / 164
ss_hot   53.48 / 54.32   90.6 / 86.8     67.9 / 62.8     60.4 / 46.7     436.7 / 435.8   55
ff_cold  65.63 / 66.33   155.8 / 154.1   65.6 / 60.0     59.3 / 51.5     472.2 / 471.0   232
=======  ==============  ==============  ==============  ==============  ==============  ==========

The bench's slew rate is the smaller edge, and Ab is booster 2's gain on the booster bench,
which runs at the five process corners only. The booster's unity-gain frequency is
estimated at 204 MHz to 209 MHz at the five corners, its output range keeps 144 mV or more,
and the bias branches and boosters draw 85.7 uA at ff. Over 40 samples at tt the supply
current of the schematic has a sigma of 6.05 uA against the plan's 6.67 uA (1.49 % of
449.4 uA).

On the schematic, the equation-only design meets every binding row of the specification at
the five corners and over 40 mismatch samples: 62.90 dB least gain (62.60 dB over the
samples), 61.12 deg at ff (61.11 deg over the samples), 115.5 MHz, 48.6 V/us, 462.3 uA and
an offset sigma of 0.87 mV. It also meets the project row of gain at the ends of the output
range (57.86 dB at ff with the output at 0.75 V) and the stretch rows of gain (60 dB) and
noise (9.34 nV/rtHz at ss), and misses the GBW of the ss_hot extreme (86.8 MHz) and the
phase margin of the ff_cold extreme (59.96 deg). Its phase margin keeps 1.1 deg over the
limit on the schematic, which is what the genetic algorithm has to win back. The plan's own
checks fail on headroom only, which stands as a pending row.

Where the estimates and the benches part
----------------------------------------

- Gain at the five corners is 0.51 dB to 0.56 dB under the bench, and the supply current
  within 0.8 uA. ``tests/test_08_plan.py`` holds the gain within 1.5 dB at tt and ss (O4),
  the supply within 6 uA and the booster currents within 1.5 uA at tt and ff (G2), and the
  booster's gain and unity-gain frequency within 25 % of a bench that opens booster 2 at
  its input.
- The GBW estimate is 1.9 % to 2.3 % over the bench at the five corners.
- The phase margin estimate is 4.9 to 5.4 deg over the bench at the five corners. On the
  previous design choices it was 5.3 to 6.1 deg over, and with an ideal boost of 140 in
  place of both boosters the ac bench read 0.7 deg over the real boosters then, so most of
  the gap lies in the main amplifier's poles at the shorter cascode lengths, which the
  open-loop model does not follow. That comparison was a scratch run that was not kept. The
  test of the phase margin against the bench holds the plain topology within 4 deg and
  lists the boosted one as a miss.
- The slew estimate is 17 % to 19 % over the bench. With the tail at the common mode it was
  27 % to 28 % over. The rest lies in the bench's window between 20 % and 80 % of the step,
  which holds the start of small-signal settling.
- The tail at the step's low end is 0.170 V at ss against 0.169 V in an op run of the
  planned schematic with its input at 0.45 V, and its current 128.3 uA against 128.8 uA
  (``test_tail_at_the_low_end_of_the_step_against_an_op_run_at_ss``). MTAIL is then 34 mV
  short of its headroom at ss and 15 mV at sf. The plan has no settling estimate, so what
  the tail's triode costs is read by the settle bench alone.
- At ss_hot the booster's gain falls to about 55, and the gain of the block to 54.32 dB.
  The extremes bind no row.
- The headroom check fails at 0.45 V on MNC2, 33 mV to 38 mV short at every corner, and on
  MTAIL as above. The boosters hold the gain at 0.45 V (65.77 dB least on the schematic)
  although MNC2 is near the edge of saturation there.
