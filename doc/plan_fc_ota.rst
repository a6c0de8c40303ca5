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
  ``current.source_ratio`` times ID5, at least 1.2 (O1).
- The cascodes and the mirror carry Isource - ID5/2 at their own gm/ID.
- MB2 and MB4 copy MB1, MB6 copies MB3, and every reference has the length and finger
  width of the device it biases. The cascode gate voltages come from the diodes MB5 and MB7
  at ``bias.pcascode_diode_ratio`` and ``bias.ncascode_diode_ratio`` of the cascodes' W/L
  per microampere (O5).

The mirrors' outputs sit at other drain voltages than their diode references, so the
currents differ from the finger ratios. The plan therefore estimates the first sizing at
the GBW corner and at every process corner, scales the input gm and the source current by
what is short or over, and sizes again, four passes at most.

Estimates
---------

At each corner the plan solves the bias chain for the node voltages: the diode voltages of
MB1, MB3, MB5 and MB7, the mirrors' currents at their own VDS, and the tail, folding, mirror
and cascode-source nodes. Every device is read from the tables at its own current density,
VDS and VSB. The node voltages agree with an operating point of the first sizing at tt
within 2 mV. From these points:

- Gain is gm_in Rout with Rout = (gm2 + gmb2) rds2 (rds1 || rds_in) || (gm3 + gmb3) rds3 rds4,
  the corrected equation 6 with the paper's indices (O4). A cascode's body transconductance
  is included because its source moves with the signal. Without it the estimate was
  1.2 dB under the ac bench.
- GBW is gm_in/(2 pi (CL + Cout)).
- Phase margin takes the folding-node pole on the whole signal, and the mirror node and the
  mirror cascode's source as one pole-zero doublet on the half of the signal that passes
  the mirror.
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

=======  ========  =========  ==========================================
Group    Fingers   W/L (um)   Bias
=======  ========  =========  ==========================================
input    18 x 6    108/1      gm/ID 18.2 at ss, 92.8 uA each
tail     19 x 4    76/1       190 uA from the finger ratio
source   21 x 8    168/1      210 uA from the finger ratio
pcascode 13 x 6    78/0.5     115 uA, gm/ID 12 at tt
ncascode 12 x 6    72/2       115 uA, gm/ID 12 at tt
mirror   4 x 3.5   14/1       115 uA, gm/ID 7.4 at tt
MB5      1 x 1.04  1.04/1     PMOS cascode diode
MB7      1 x 0.35  0.35/1     NMOS cascode diode
=======  ========  =========  ==========================================

The design was simulated on its schematic at every corner of the limits file by
``signoff sim signoff/fc_ota.toml ac tran op noise ac_swing --schematic -D
schematics=build/plan``, whose output is kept in ``doc/runs/plan_fc_ota_sim.txt``. The
plan's estimates and the benches' figures:

=======  ==============  ==============  ==============  ==============  ==============
Corner   Gain dB         GBW MHz         PM deg          SR V/us         IDD uA
         plan / bench    plan / bench    plan / bench    plan / bench    plan / bench
=======  ==============  ==============  ==============  ==============  ==============
tt       52.66 / 52.92   124.1 / 121.4   62.4 / 63.7     82.0 / 64.0     507.7 / 508.8
ss       52.80 / 53.09   119.3 / 118.1   63.0 / 65.4     78.4 / 62.0     487.7 / 488.1
ff       52.42 / 52.74   129.7 / 122.8   61.7 / 61.1     85.8 / 65.8     528.3 / 530.0
sf       52.58 / 52.84   121.7 / 120.0   63.0 / 65.0     80.2 / 63.0     507.4 / 508.6
fs       52.75 / 53.01   126.9 / 122.2   61.8 / 62.1     83.9 / 64.9     508.1 / 509.0
ss_hot   37.61 / 39.72   93.1 / 74.6     60.5 / 63.2     82.6 / 48.8     481.8 / 482.2
ff_cold  55.39 / 55.74   159.5 / 159.7   61.4 / 63.5     83.0 / 67.5     545.6 / 547.5
=======  ==============  ==============  ==============  ==============  ==============

The bench's slew rate is the smaller edge. The offset estimate is 1.08 mV to 1.11 mV
against a sigma of 0.97 mV to 1.00 mV over 40 samples at each process corner.

Against the binding rows on the schematic, the equation-only design meets GBW (118.1 MHz
at least), phase margin (61.1 deg at ff), both slew rates (62.0 V/us at least), supply
current (530.0 uA at most), the offset sigma (1.00 mV at most) and every mismatch row but
the gain. It misses the DC gain (52.74 dB at ff, 52.35 dB at the worst of 40 mismatch
samples) and the project row of gain at the ends of the output range (44.4 dB at ss with
the output at 0.45 V). The plan's own checks fail on gain, phase margin against the 65 deg
target, and headroom. They stand as pending rows with these figures.

Where the estimates and the benches part
----------------------------------------

- Gain at the five corners is 0.26 dB to 0.33 dB under the bench, and the supply current
  within 0.4 %. ``tests/test_08_plan.py`` holds the gain within 1.5 dB at tt and ss (O4)
  and the supply within 10 % at tt and ff (B2).
- The slew estimate is 26 % to 30 % over the bench at the five corners, because the bench reads the slope
  between 20 % and 80 % of the step, which holds the start of small-signal settling.
- At ss_hot the GBW estimate is 25 % over the bench and the gain 2.1 dB under it. The plan
  does not follow the input pair and the tail out of saturation at 1.08 V, which the
  headroom estimate at that corner suggests. This was not analysed further. The extremes
  bind no row.
- The headroom check shows why the gain falls at the ends of the range. At 0.45 V the
  NMOS cascode MNC2 is short at every corner, by 95.5 mV at ss, and at 0.75 V the PMOS
  cascode MPC2. The wide-swing mirror asks VGS of MNM1 to cover the saturation voltages of
  MNM1 and MNC1 with both margins, which this kit's low-threshold devices do not give in
  moderate inversion. A search over the mirror and NMOS cascode gm/ID (6 to 21), their
  lengths (0.5 um to 2 um) and the NMOS diode ratio (6 to 22), with the plan's estimator at
  ss, ff and fs, found no choice with every NMOS stack device inside its margin, the best
  being 9 mV short at 49.3 dB. That search was a scratch script that was not kept.
