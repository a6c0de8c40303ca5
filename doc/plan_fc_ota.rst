Equation plan of fc_ota
=======================

``siktafold plan fc_ota`` is the first layer of the sizing method of "An Operational
Transconductance Amplifier Sizing Methodology with Genetic Algorithm-Based Optimization"
(sections III and IV, equations 1 to 12). It reads the designer's choices from
``designs/fc_ota/design.toml`` and the process terms from the characterisation tables, and
writes ``build/fc_ota/plan.toml``: the W, L, finger width and finger count of every device,
each check with its value, and the estimates at every corner. The plan is a sizes file, so
the equation-only design runs through the netlist, the layout and the benches unchanged.
This design is also the equation-only design of the later study.

Sizing
------

The design file gives each group its length, finger width and gm/ID with the corner that
gm/ID is read at (B2). The plan then sizes the block in this order:

- The input gm follows from the GBW target and the load at the GBW corner,
  gm_in = 2 pi GBW (CL + Cout), and the input current from gm/ID of the pair. The finger
  count is rounded up to an even number for the common-centroid layout.
- The tail is a mirror of MB1, which takes the 10 uA reference at the tail's current density.
  Its finger count sets ID5.
- Each source is a mirror of MB3 at the sources' current density, sized at
  ``current.source_ratio`` times ID5 at the corner of least ratio, at least 1.2 (O1).
- The cascodes and the mirror carry Isource - ID5/2 at their own gm/ID.
- MB2 and MB4 copy MB1, MB6 copies MB3, and every reference has the length and finger
  width of the device it biases. The cascode gate voltages come from the diodes MB5 and MB7
  at ``bias.pcascode_diode_ratio`` and ``bias.ncascode_diode_ratio`` of the cascodes' W/L
  per microampere (O5).

The mirrors' outputs sit at other drain voltages than their diode references, so the
currents differ from the finger ratios by 5 % to 10 %. The plan therefore estimates the
GBW at its corner and raises the input gm by what it falls short, up to six passes, and then
takes the fewest source fingers that give the design's source ratio at every process
corner.

The input pair's gm/ID sets the gain more than any length does. The cascode current
follows the tail, and the output resistance falls with that current, so at a fixed GBW the
gain rises with gm/ID of the pair. The design file holds the pair at gm/ID 24 at ss, near
weak inversion. A search with the plan's estimator over the pair's gm/ID (18.2 to 24) and
length, the NMOS cascode and mirror lengths and gm/ID, the PMOS cascode gm/ID and the GBW
target found no choice above 54.7 dB at the lowest corner with 62 deg estimated at ff.
An NMOS cascode of 4 um and a mirror of 3 um gave 55.1 dB to 55.5 dB on the ac bench, but
their gate capacitance put the mirror poles below the GBW, which halved it (62 MHz to
68 MHz) and left 26 to 46 deg. That search was a scratch script that was not kept.

Estimates
---------

At each corner the plan solves the bias chain for the node voltages: the diode voltages of
MB1, MB3, MB5 and MB7, the mirrors' currents at their own VDS, and the tail, folding, mirror
and cascode-source nodes. Every device is read from the tables at its own current density,
VDS and VSB. A VDS or VSB outside the device's own table is read at the table's edge, and
the estimate notes the device and both voltages. For the first sizing the node voltages
agree with an operating point at tt within 2 mV. From these points:

- Gain is gm_in Rout with Rout = (gm2 + gmb2) rds2 (rds1 || rds_in) || (gm3 + gmb3) rds3 rds4,
  the corrected equation 6 with the paper's indices (O4). A cascode's body transconductance
  is included because its source moves with the signal. Without it the estimate was
  1.2 dB under the ac bench.
- GBW is gm_in/(2 pi (CL + Cout)), equation 3.
- Phase margin is read at the unity-gain crossing of an open loop in which half of the
  signal current passes the folding node alone and the other half the folding node, the
  mirror node and the mirror cascode's source. A low mirror pole thus halves the gain above
  it as well as turning its phase. The crossing is reported beside the GBW as
  ``unity_mhz``.
- Slew rate is min(ID5, 2 Isource - ID5)/(CL + Cout) (O1).
- Supply current is the reference, the three bias branches and the two sources.
- Offset sigma takes the threshold and current-factor mismatch of the kit's own mismatch
  library (3.9 mV um and 0.5 % um for sg13_lv_nmos, 2.2 mV um and 0.33 % um for
  sg13_lv_pmos, over the square root of the gate area) for the pair, the mirror and the
  sources, each scaled to the input by its gm or current over gm_in.
- Headroom is VDS - vdss - 50 mV for every stack device at both ends of the output range,
  0.45 V and 0.75 V.

The checks run in the order gbw, gain, phase_margin, slew, source_ratio, supply, headroom
and offset, against the targets of the design file. The gain is judged at the lowest of the
five process corners, the phase margin at the corner of highest GBW, the slew rate and the
source ratio at the least, the supply current and the offset at the most, and the headroom
at the least over every stack device, both ends and the five corners. The plan names the
first check that fails and exits with status 1. A failed check stays open without failing
the command only while ``signoff/pending`` holds its row ``project:plan:CHECK`` and the
command is given ``--pending signoff/pending``, as ``make plan`` does.

Equation-only design
--------------------

From the design file as committed, the plan gives:

=========  ==========  ==========  ==============================================
Group      Fingers     W/L (um)    Bias
=========  ==========  ==========  ==============================================
input      36 x 6      216/1       gm/ID 24 at ss, 69.8 uA each
tail       14 x 4      56/1        140 uA from the finger ratio
source     17 x 8      136/1       170 uA from the finger ratio
pcascode   11 x 6      66/0.5      100 uA, gm/ID 12 at tt
ncascode   10 x 6      60/2        100 uA, gm/ID 12 at tt
mirror     3 x 3.5     10.5/1      100 uA, gm/ID 7.4 at tt
MB5        1 x 1.02    1.02/1      PMOS cascode diode
MB7        1 x 0.33    0.33/1      NMOS cascode diode
=========  ==========  ==========  ==============================================

The design was simulated on its schematic at every corner of the limits file by
``signoff sim signoff/fc_ota.toml ac tran op noise ac_swing --schematic -D
schematics=build/plan``, whose output is kept in ``doc/runs/plan_fc_ota_sim.txt``. The
plan's estimates are those of ``make plan`` on the tables of the characterisation run
recorded in ``doc/figures/characterisation/run.toml``. The estimates and the benches'
figures:

=======  ==============  ==============  ==============  ==============  ==============
Corner   Gain dB         GBW MHz         PM deg          SR V/us         IDD uA
         plan / bench    plan / bench    plan / bench    plan / bench    plan / bench
=======  ==============  ==============  ==============  ==============  ==============
tt       53.59 / 53.93   120.1 / 118.3   63.2 / 61.9     61.8 / 48.4     419.7 / 420.4
ss       53.85 / 54.18   116.1 / 115.2   63.6 / 63.4     59.1 / 46.4     403.1 / 403.3
ff       53.39 / 53.68   125.0 / 120.2   62.7 / 59.6     64.4 / 50.1     436.8 / 437.8
sf       53.57 / 53.91   118.1 / 117.1   63.7 / 63.1     60.5 / 47.4     419.5 / 420.2
fs       53.67 / 53.97   122.5 / 119.3   62.7 / 60.5     63.1 / 49.3     420.0 / 420.5
ss_hot   37.41 / 39.37   90.4 / 72.8     62.4 / 62.4     62.4 / 39.1     398.0 / 398.2
ff_cold  56.72 / 57.08   154.7 / 156.0   62.4 / 61.3     62.4 / 50.2     451.6 / 452.4
=======  ==============  ==============  ==============  ==============  ==============

The bench's slew rate is the smaller edge. The offset estimate is 0.97 mV to 1.00 mV
against a sigma of 1.10 mV to 1.14 mV over 40 samples at each process corner.

Against the binding rows on the schematic, the equation-only design meets GBW (115.2 MHz
at least), both slew rates (46.4 V/us at least), supply current (437.8 uA at most), the
offset sigma (1.14 mV at most), the input noise (9.10 nV/rtHz at most) and every mismatch
row but the gain. It misses the DC gain at four corners (53.68 dB at ff, 53.35 dB at the
worst of 40 mismatch samples), the phase margin at ff (59.6 deg), and the project row of
gain at the ends of the output range (44.0 dB at ss with the output at 0.45 V). The plan's
own checks fail on gain and phase margin against the design targets of 57 dB and 65 deg,
and on headroom. They stand as pending rows with these figures.

Where the estimates and the benches part
----------------------------------------

- Gain at the five corners is 0.29 dB to 0.34 dB under the bench, and the supply current
  within 0.3 %. ``tests/test_08_plan.py`` holds the gain within 1.5 dB at tt and ss (O4)
  and the supply within 10 % at tt and ff (B2).
- The phase margin estimate is up to 3.1 deg over the bench at ff and fs, the corners of
  fast NMOS, where the NMOS cascode and mirror poles are nearest the GBW.
- The slew estimate is 27 % to 29 % over the bench at the five corners, because the bench
  reads the slope between 20 % and 80 % of the step, which holds the start of small-signal
  settling.
- At ss_hot the GBW estimate is 24 % over the bench and the gain 2.0 dB under it. The plan
  does not follow the input pair and the tail out of saturation at 1.08 V, which the
  headroom estimate at that corner suggests. This was not analysed further. The extremes
  bind no row.
- The headroom check shows why the gain falls at the ends of the range. At 0.45 V the
  NMOS cascode MNC2 is short at every corner, by 105.0 mV at ss, and at 0.75 V the PMOS
  cascode MPC2, by 37 mV to 43 mV. The wide-swing mirror asks VGS of MNM1 to cover the
  saturation voltages of MNM1 and MNC1 with both margins, which this kit's low-threshold
  devices do not give in moderate inversion. A search over the mirror and NMOS cascode
  gm/ID (6 to 21), their lengths (0.5 um to 2 um) and the NMOS diode ratio (6 to 22), with
  the plan's estimator at ss, ff and fs and without its correction passes, found no choice
  with every NMOS stack device inside its margin, the best being 9 mV short at 49.3 dB
  estimated. That search was a
  scratch script that was not kept.
