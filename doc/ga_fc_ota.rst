Genetic algorithm of fc_ota
===========================

``siktafold optimise fc_ota`` is the second layer of the sizing method of "An Operational
Transconductance Amplifier Sizing Methodology with Genetic Algorithm-Based Optimization"
(section IV, equations 13 to 17). It deviates each device group around the equation plan
(``doc/plan_fc_ota.rst``) and judges every candidate by simulation with the sign-off bench
decks on its decoded schematic. The best candidate of the committed run is the committed
sizing of fc_ota.

Encoding
--------

The chromosome holds one vector of 6 bits for each group, in the order input, tail,
source, pcascode, ncascode, mirror, booster_pair, booster_load. A vector decodes by equation 13 to the factor
1 + (-1)^b1 (b2/2^2 + ... + b6/2^6), so that 000000 gives 1.0, 011111 gives 1.484375,
111111 gives 0.515625, 010000 gives 1.25 and 110000 gives 0.75. The input pair and each
cascode-load pair share one vector, and so do the four input devices of the two boosters
and their four load devices.

Every group keeps its planned length. The boosters' tails, sinks and cascodes keep their
planned sizes, as the bias devices do (O2). The input, pcascode, ncascode, mirror and the
two booster groups keep their finger count, and the factor moves their finger width, rounded to the 10 nm grid and
kept between 0.3 um and 10 um. The tail and the sources are mirror outputs of MB1 and MB3,
which keep their planned sizes (O2), and a mirror copies its current only when output and
reference share the finger width (O6). For these two groups the factor moves the finger
count instead, rounded to a whole finger. Their steps are one finger, about 6 % of the
tail and the sources at the plan's counts.

Cost
----

Each candidate is simulated with the ac, tran, op, settle and ac_swing benches at the five
process corners, because sf and fs bind the boosters' headroom. Its schematic carries a
capacitor to vss on every net, the wiring capacitance that the fit of
``designs/fc_ota/parasitics.toml`` gives for the candidate's device widths (see "Wiring
capacitance estimate" below), so that the phase margin, GBW, slew rate and settling time
are read about as they will be after extraction. The cost is the weighted error sum of
equations 16 and 17, each error divided by its target, with the worst value over the five
corners:

    err = 3 |61 - A0| / 61 + 0.5 |61 - A0,swing| / 61 + 0.5 |115 - GBW| / 115
          + 0.5 |55 - SR| / 55

A0 is the least DC gain, A0,swing the least gain with the output held at 0.45 V and 0.75 V,
GBW the least unity-gain frequency, and SR the least slew rate of either edge. The swing
term is our addition, so that a candidate which spends the headroom at the ends of the
output range is seen. The gain target of 61 dB is the stretch row's 60 dB with 1 dB to
spare. These targets, the weights and the constraints below were typed in the design file
of the committed run, and its record keeps them under ``settings``. A new run takes its
targets and constraints from the specification and ``designs/margins.toml`` instead
(``doc/sizing_from_specification.rst``), and the design file keeps the weights.

Every binding row of the specification is a constraint with margin: gain (55.8 dB at
least), gain at the ends of the output range (55 dB at least), phase margin (62.4 deg at
least), supply current (580 uA at most), GBW (108 MHz at least) and slew rate (43.5 V/us
at least). So are each booster's DC gain (25 at least), the settling time (20 ns at most)
and each source current at 1.2 ID5 or more by the finger counts of the two mirrors (O1). A
candidate that misses one costs 1000 plus its relative misses, more than any feasible
candidate. The floors are set so that the block keeps 1 dB of gain, 2 deg of phase margin
and 5 % of slew rate over the specification's limits after extraction, at the five corners
and over 40 mismatch samples at tt. Extraction is covered by the fitted wiring capacitance
(see "Wiring capacitance estimate" below), with 0.4 deg of phase margin kept for the fit's
error. Mismatch is covered by the spread of 40 samples at tt in the signoff run of the
previous sizes on the present layout (``doc/runs/signoff_fc_ota_previous_sizes.md``):
0.76 dB of gain, 0.87 deg of phase margin, 3.31 V/us of falling slew rate and 37 uA of
supply current. The floors apply at the worst corner, while the samples are drawn at tt,
which stood 0.1 dB, 1.2 deg, 2.2 V/us and 21 uA on the good side of the worst corner in the
same run, so each floor is the larger of the margin alone and the margin with the spread
less that lead.

The settling time is read by ``benches/settle.sp``. The follower steps from 0.45 V to
0.75 V and back, and the bench prints the time from each input edge to the last moment the
output lies more than 0.3 mV (0.1 % of the step) from its own level at the end of the edge's
1 us window. The constraint holds the slower edge at the worst of the five corners. It is
there for the gain boosters of the NMOS cascodes: a slow booster leaves a pole-zero doublet
that hardly moves the phase margin but adds a slow tail to the last 0.5 % of the step. The
stretch rows settling_rise and settling_fall ask 25 ns at the five corners in sign-off. A
run whose output never leaves the band, or is still outside it in the last 100 ns of its
window, fails. ``test_settling_of_doublet_against_hand_calculation`` in
``tests/test_05_benches.py`` holds the figure of an ideal follower with a doublet to its
closed-form step response.

A candidate whose ngspice run
exits with an error, whose measure fails or whose figure is missing or not finite at any
corner costs 10^6 and keeps its reason (L2). The run stops with an error when the planned
chromosome or a whole generation fails.

Loop and record
---------------

The loop is pymoo's genetic algorithm on binary variables, with tournament selection,
two-point crossover, bit-flip mutation and survival of the fittest of parents and offspring
together, 24 individuals over at most 10 generations, seed 2, and a stop after 4
generations without improvement. The first generation holds the planned chromosome. The
bench runs go through ``siktafold.executor``, one run folder a worker and one thread a
ngspice run, with a cache under ``build/ga/`` keyed by the netlist, deck, corner, seed,
bench conditions, models and ngspice version (L5). The bench conditions are the parameters
of ``signoff/fc_ota.specification.toml``, and the booster bench runs only for a topology with
boosters.

``runs/ga/fc_ota.json`` keeps each generation's best and mean cost, mean Hamming distance,
best chromosome, whole population with each candidate's figures and reason, and random
state, with hashes of the planned sizes, the design file, the benches, the bench
conditions, the wiring fit and the models.
``siktafold optimise fc_ota --resume`` goes on from the last generation and refuses a
record whose hashes differ. ``siktafold decode fc_ota --run fc_ota`` writes the best
candidate into ``build/fc_ota/sizes.toml`` and refuses an infeasible one, and a plan other
than the run's unless ``--replan`` is given.

The committed run was made before the plan sized the NMOS reference family from its share
of the supply's mismatch sigma (``doc/plan_fc_ota.rst``). The genetic algorithm does not
move the bias devices, so the committed sizes are its best chromosome decoded around the
present plan by ``siktafold decode fc_ota --run fc_ota --replan``, and the run's cost is
that of the chromosome around the earlier plan. The new plan also gives the pair, the
sources, the PMOS cascodes and the mirror one finger more or less than before, so the
decoded design differs there too, and it was judged afresh on the schematic and after
extraction below.

Runs of the plain block
-----------------------

Before the boosters, five runs sized the plain folded cascode, which was fc_ota then. The
last, which was committed and signed off at a864fa1, is kept as ``runs/ga/fc_plain.json``
and the four before it as ``runs/ga/fc_ota_*_attempt.json``. Their plan hashes are those of
the plain plan, so ``decode`` refuses them against the present plan, and none holds a
settling figure. The plain run judged 880 candidates and its best gave 54.11 dB and
61.02 deg at ff on the schematic and 57.38 deg after extraction, which led to the boosters
(see the section "Gain boosting" of the architecture note).

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Record
     - Settings
     - Outcome
   * - ``fc_ota_first_attempt``
     - An earlier plan with the pair at gm/ID 18.2. The gain figure was the least of the
       ac gain and the swing gain, and only phase margin (63 deg) and supply current were
       constraints.
     - The run was stopped after 14 generations to change its settings. The best
       candidate's least gain was 47.5 dB, set by the ends of the output range, so the
       error sum followed the swing gain alone.
   * - ``fc_ota_second_attempt``
     - The committed plan, the gain and swing terms apart, phase margin 61 deg.
     - The run was stopped after 9 generations to change its settings. The best candidate
       had 54.5 dB at ff but 101.7 MHz and 41.0 V/us at ss, within 2.5 % of the
       specification's limits, bought for gain. This led to the floors on GBW and slew
       rate.
   * - ``fc_ota_third_attempt``
     - As above, with the floors of 108 MHz and 45 V/us.
     - All 30 generations, 1200 candidates in 1534 s on eight cores. The best had 55.6 dB
       at ff, 117.0 MHz, 55.1 V/us and 61.0 deg, but 16 source fingers against 18 tail
       fingers, a source current of 0.89 ID5 by finger count, against O1. This led to the
       source-ratio constraint.
   * - ``fc_ota_fourth_attempt``
     - As above, with the source ratio of 1.2 ID5, and weights 3, 1, 1 and 1.
     - The run was stopped after 15 generations to change its settings. The best had
       51.9 dB at ff, below the plan, because a slew rate 10 V/us nearer its target of
       55 V/us outweighed 2 dB of gain. The highest gain of a feasible candidate in the run
       was 53.9 dB at ff. This led to the weights of 0.5 on the swing, GBW and slew terms.
   * - ``fc_ota_fifth_attempt``
     - The boosted block on the previous design choices (source gm/ID 10, PMOS cascode
       gm/ID 12, diode ratio 13), target 57 dB, floors of 55.6 dB, 61.5 deg, 560 uA and
       43.5 V/us, no floor on the gain at the ends of the output range, 24 individuals over
       16 generations, with the wiring fit of the previous layout.
     - Committed and signed off at 8394ec0. Its best missed the gain at 0.75 V (47.75 dB
       after extraction), which led to the attempts of
       ``doc/runs/gain_swing_attempts.md`` and the present design choices.
   * - ``fc_ota_sixth_attempt``
     - The present design choices and wiring fit, with floors of 62.9 deg, 560 uA and
       45.3 V/us, which stacked the mismatch spread at tt on the worst corner.
     - Stopped after 5 generations with no feasible candidate. The best read 62.60 deg at ff
       and 576.9 uA, and the population had closed in on it (mean distance 6.7). This led
       to the floors of the committed run, which count tt's lead over the worst corner.

The committed run
-----------------

``runs/ga/fc_ota.json`` ran with the settings above on the present design choices, every
candidate carrying the wiring fit of ``designs/fc_ota/parasitics.toml``, made on the layout
of 895f8f6 (shared actives, two rows of sources). It ran all 10 generations, 240
candidates in 1279 s on eight cores: 5685 bench runs, of which 1515 came from the cache
that the stopped starts had filled. The feasible candidates numbered 1, 2, 4, 9 and 17 in
the first five generations and all 24 from the sixth on. Cost and mean Hamming distance
against generation are plotted by
``siktafold plot-run fc_ota --run fc_ota --out doc/figures/ga/fc_ota.png``.

.. figure:: figures/ga/fc_ota.png

   Best cost, mean cost of the feasible candidates and mean Hamming distance of the
   committed run.

Two starts were stopped before it. The sixth attempt is in the table above. A second start,
with a supply ceiling of 575 uA, was stopped after three generations without a feasible
candidate, and its record was not kept: its best missed the ceiling by 1.9 uA. A start
after the committed run, with a ceiling of 570 uA to win supply margin over mismatch and a
wiring fit made on the final layout, found no feasible candidate in three generations
either and is kept as ``runs/ga/fc_ota_eighth_attempt.json``.

The best chromosome is 101100 000100 010100 011001 111110 010110 000011 111110, cost 0.117.
It narrows the input fingers by 19 % (4.88 um), raises the tail from 14 to 15 fingers and
the sources from 32 to 42 fingers (210 uA each, 1.40 ID5 by finger count), widens the PMOS
cascode fingers by 39 % (8.34 um) and the mirror fingers by 34 % (4.7 um), narrows the NMOS
cascode fingers by 47 % (3.19 um) and the booster loads by 47 % (1.06 um), and widens the
booster input fingers by 5 % (2.09 um). The plan's sources stood at 1.14 ID5 by finger
count, under the 1.2 of O1, and the extra source current also raises the folding node's
pole, which the phase margin floor needed. With the fitted wiring at the five corners its
worst figures were 60.99 dB at sf, 56.01 dB at the ends of the range (ff, 0.75 V),
112.58 MHz and 47.89 V/us at ss, 62.43 deg and 577.75 uA at ff, a booster gain of 123.1 and
11.0 ns of settling.

On its schematic without the fit, at the five corners and over 40 mismatch samples at tt
(``doc/runs/schematic_fc_ota_sim.txt``), the committed design gives 61.30 dB least gain
(61.02 dB over the samples), 62.82 deg least phase margin (62.99 deg over the samples),
113.98 MHz, 51.31 V/us (51.37 V/us), 575.95 uA (576.66 uA), an offset sigma of 1.06 mV and
56.29 dB with the output at 0.75 V. The committed design is the best chromosome decoded
around the present plan, with two vectors set after the run for the crossings: the NMOS
cascodes take ncascode 010101 (7.97 um fingers, where the run's 111110 gave 3.19 um) and
the booster loads booster_load 000000 (2 um, where 111110 gave 1.06 um), so that neither
booster sits at its rail at 1.08 V and 125 C (``doc/crossings_fc_ota.rst``). The run's best
chromosome as it stands gave 60.99 dB, 63.91 deg, 114.29 MHz, 49.65 V/us (46.75 V/us),
577.7 uA (594.5 uA) and an offset sigma of 1.52 mV around the earlier plan.

After extraction
----------------

The design was carried through ``make size`` (decode, netlist, layout, finger readback),
the kit's antenna deck and ``signoff run signoff/fc_ota.toml`` in ``.ci/run`` on a clean
clone of 17a4102, whose verdict was SIGNOFF PASS: DRC, LVS, extraction, the LEF, the eight
rebuilt pairs, the lock, every row of the specification and the four faults passed
(``doc/runs/signoff_fc_ota.md``). The layout's bounding box is 7321.8 um2. After
extraction:

=======  =======  =======  =======  =========  =========  =======  ==========  ===============
Corner   Gain     GBW      PM       Slew rise  Slew fall  Supply   Noise       Booster gain
         dB       MHz      deg      V/us       V/us       uA       nV/rtHz     1 / 2
=======  =======  =======  =======  =========  =========  =======  ==========  ===============
tt       61.33    115.93   62.34    61.01      51.10      559.16   10.53       164.6 / 162.5
ss       61.42    112.66   62.83    59.75      49.29      542.71   10.73       149.5 / 149.7
ff       61.30    119.76   61.56    62.39      52.73      575.96   10.30       186.9 / 174.4
sf       61.31    114.55   62.83    60.37      50.18      559.30   10.69       163.5 / 158.7
fs       61.37    117.55   61.78    61.67      51.94      558.98   10.35       166.9 / 166.3
ss_hot   53.12    84.47    63.51    53.10      46.97      542.29
ff_cold  64.47    150.14   60.28    65.39      52.61      587.16
=======  =======  =======  =======  =========  =========  =======  ==========  ===============

With the output held at 0.45 V the gain is 64.11 dB to 64.24 dB, and at 0.75 V 56.29 dB
(ff) to 56.43 dB. Extraction took 1.27 deg of phase margin at ff (62.82 deg to 61.56 deg)
and 2.0 V/us of falling slew rate at ss.

Each binding row's worst figure and margin, on the schematic
(``doc/runs/schematic_fc_ota_sim.txt``) and after extraction (``doc/runs/signoff_fc_ota.md``):

=======================  ===============  =========  ======  =========  ======
Row                      Limit            Schematic  Margin  Extracted  Margin
=======================  ===============  =========  ======  =========  ======
dc_gain                  at least 54 dB   61.30      7.30    61.30      7.30
dc_gain_mismatch         at least 54 dB   61.02      7.02    60.84      6.84
dc_gain_swing            at least 54 dB   56.29      2.29    56.29      2.29
gbw                      at least 100 MHz 113.98     13.98   112.66     12.66
gbw_mismatch             at least 100 MHz 114.87     14.87   114.18     14.18
phase_margin             at least 60 deg  62.82      2.82    61.56      1.56
phase_margin_mismatch    at least 60 deg  62.99      2.99    61.81      1.81
slew_rise                at least 40 V/us 60.12      20.12   59.75      19.75
slew_rise_mismatch       at least 40 V/us 59.42      19.42   59.27      19.27
slew_fall                at least 40 V/us 51.31      11.31   49.29      9.29
slew_fall_mismatch       at least 40 V/us 51.37      11.37   48.49      8.49
supply_current           at most 600 uA   575.95     24.05   575.96     24.04
supply_current_mismatch  at most 600 uA   576.66     23.34   576.12     23.88
offset_sigma             at most 3 mV     1.06       1.94    1.28       1.72
=======================  ===============  =========  ======  =========  ======

Every binding row is met after extraction at the five corners and over 40 samples, with at
least 2.29 dB of gain (at the ends of the output range), 1.56 deg of phase margin (at ff)
and 21.2 % of slew rate (falling, over mismatch) to spare. The supply current over mismatch
keeps 23.88 uA (4.0 %): the samples spread from 546.5 uA to 576.1 uA with a sigma of
7.0 uA, against 523.1 uA to 598.9 uA and 16.9 uA before the NMOS references were resized,
when it kept 1.05 uA. The stretch rows of noise (10.73 nV/rtHz at ss), area and the ss_hot
extreme (53.12 dB, 84.47 MHz) are missed, and the stretch gain of 60 dB is met (61.30 dB).

The offset sigma is the one binding row that the genetic algorithm does not hold as a
constraint, because it needs 40 mismatch samples a candidate. The plan's estimate
(0.93 mV to 0.95 mV) and the sign-off run hold it instead.

Wiring capacitance estimate
---------------------------

Extraction took 3.6 deg of phase margin at ff from the plain block (61.02 deg to 57.38 deg
in its record below), 3.3 deg from the boosted one on its previous layout, and 1.2 deg
from the committed design on the present layout. We estimate the wiring from the
extracted layouts of the block, as a straight-line fit of each net's capacitance against
device width, so that the optimiser's netlist can carry it. ``parasitics.annotate`` adds one
capacitor to vss on each fitted net (``CPAR_fold1`` and so on). The annotated netlist is an
estimate for the optimiser and never the block. ``siktafold optimise`` adds it to every
candidate when the design file's ``ga.parasitics`` names a fit.

The fit
~~~~~~~

- The capacitance of a net is the sum of every capacitor in the netlist of
  ``signoff extract`` that touches it, with a capacitor between two signal nets counted in
  full on both, as if to ground. On fold1, 51 fF of 77 fF go to the supplies, the bias
  nets and the tail, which carry little signal (the extraction cut in
  ``tests/fixtures/parasitics/fc_plain_extracted_cut.spice``). With each net's total put to
  vss in place of the extracted capacitors, the extracted block gives 57.37 deg at ff
  against 57.38 deg, so the coupling to signal nets can be counted as to ground.
- The width of a net is the sum of the drawn W of the devices whose drain, gate or source is
  on it, and ``C = offset + slope x width`` is fitted by least squares. Each device's
  contact strips and gate bus run over its fingers, so the wiring grows with W. The layout
  generator folds every group to rows about as wide as the input pair, whose finger count
  and length the decoder keeps, so the row lengths change little and explain less.
- Every net except vdd and vss is fitted. Each fit needs two points of different width and
  fails otherwise, as it does when a layout can't be drawn or extracted. A net whose devices
  all keep their planned sizes, such as vbnc in the boosted block, has the same width in
  every point, and its capacitance is taken as the mean of the points.

The data points are the plan (``build/fc_ota/plan.toml``) and seven chromosomes drawn with
seed 11, each group deviated by 0.625, 0.8125, 1, 1.1875 or 1.375. Each point is decoded,
drawn by the layout generator into ``build/gds/fc_ota.gds`` and extracted by
``signoff extract`` against its own schematic (``-D schematics=``), so the committed
``cells/fc_ota.spice`` is never touched. The GDS that was there before is put back.
``make parasitic-fit`` writes ``designs/CELL/parasitics.toml`` with the chromosomes, each
point's widths and capacitances, and for each net its devices, coefficients and largest
residual.

What was run
~~~~~~~~~~~~

The boosted fit, ``designs/fc_ota/parasitics.toml``, was made by
``siktafold parasitics fc_ota`` on the plan of the present design file and the layout of
895f8f6, before the committed run of the genetic algorithm, which reads it. Its largest
residuals are 4.9 fF on vbnc, 4.0 fF on low1 and low2, 2.7 fF on fold1 (about 75 fF) and
under 3.4 fF on every other net. The booster nets low1, gs1, gt1, gr1 and their partners have
negative slopes; why their capacitance grows as their devices narrow was not analysed. The
layout was changed after the run (the sources folded over four rows and the PMOS ring split
for the latch-up rules), and the check below measures the fit on that final layout. The plain fit
was made earlier, in a worktree at 51ba047 where fc_ota was still the plain block, with
``parasitics.py``, ``cli.py``, ``errors.py`` and the ``Makefile`` of this branch laid over it.
Its output is committed as ``designs/fc_plain/parasitics.toml``, and its first line names
that checkout.

The plain fit is below, with each net's capacitance at the committed sizing
(``designs/fc_plain/sizes.toml``) as extracted and as fitted, from
``doc/runs/parasitic_check_fc_plain.toml``.

=====  =======================  =========  =========  ========  =========  =========
Net    Devices                  Offset     Slope      Largest   Extracted  Fitted
                                fF         fF/um      residual  fF         fF
                                                      fF
=====  =======================  =========  =========  ========  =========  =========
fold1  MIN1 MSRC1 MPC1          46.08      0.0757     2.15      77.4       78.5
fold2  MIN2 MSRC2 MPC2          44.92      0.0761     2.11      76.2       77.5
mir    MPC1 MNC1 MNM1 MNM2      36.64      0.0279     1.36      41.9       41.5
out    MPC2 MNC2                25.07      0.0235     0.56      29.6       28.8
low1   MNC1 MNM1                26.30      -0.0058    2.60      27.5       25.8
low2   MNC2 MNM2                23.99      -0.0002    1.52      24.8       24.0
tail   MIN1 MIN2 MTAIL          40.57      0.1117     1.34      94.7       95.8
inp    MIN1                     37.26      0.1540     0.15      71.0       71.0
inn    MIN2                     36.46      0.1563     0.08      70.7       70.7
ibias  MTAIL MB1 MB2 MB4        13.32      0.2083     0.03      27.5       27.5
vbp    MSRC1 MSRC2 MB2 MB3 MB6  15.87      0.2023     0.53      75.0       74.9
vbpc   MPC1 MPC2 MB4 MB5        27.33      0.0752     1.27      39.2       38.7
vbnc   MNC1 MNC2 MB6 MB7        41.43      0.2706     0.73      89.4       89.4
=====  =======================  =========  =========  ========  =========  =========

The committed sizing is not one of the eight points. The nets that the decoder moves most
(inp, inn, tail, vbp, vbnc) follow width to within 1.4 fF over ranges of 24 fF to 40 fF.
fold1 and fold2 keep residuals of about 2 fF on 75 fF. low1 and low2 hardly move with the
decoded widths (23 fF to 28.5 fF over the eight points), so their slopes are near zero and the
offset carries them.

Phase margin against extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make parasitic-check`` draws and extracts the committed sizing, runs
``signoff sim signoff/fc_ota.toml ac --corner ff --samples 0`` on the layout and with
``--schematic``, and runs the ac bench through ``benches.run_bench`` on the schematic, on
the schematic with the fit's capacitors and on three forms of the extracted netlist. It
exits 1 when the annotated schematic's phase margin is more than 1 deg from the extracted
layout's. The record of the plain run, ``doc/runs/parasitic_check_fc_plain.toml``, gives at
ff:

==========================================================  ========  =========
Netlist                                                     PM deg    GBW MHz
==========================================================  ========  =========
Schematic (signoff sim, and run_bench alike)                61.02     122.78
Schematic with the fit's capacitors                         58.18     121.04
Extracted devices, capacitors taken out                     60.18     121.91
Extracted devices, each net's total capacitance to vss      57.37     120.21
Extracted layout (signoff sim, and run_bench alike)         57.38     119.84
==========================================================  ========  =========

The fit's phase margin is 0.80 deg above the extracted layout's, within the check's bound
of 1 deg. The fit recovers 2.84 deg of the 3.64 deg that extraction takes, and the wiring itself
takes 2.80 deg (60.18 deg to 57.38 deg). The other 0.84 deg comes with the extracted devices
alone, from the drain and source areas that extraction gives the drawn fingers. The input
pair and the NMOS cascodes are drawn as unit fingers that share no diffusion, unlike the
schematic's multi-finger devices. The fit does not cover that part, so the annotated
schematic still reads about 0.8 deg high.

On the committed boosted design and the final layout, ``doc/runs/parasitic_check_fc_ota.toml``
gives 63.91 deg on the schematic, 62.43 deg with the fit's capacitors, 64.38 deg on the
extracted devices with the capacitors taken out, and 62.70 deg on the extracted layout, so
the fit reads 0.27 deg low. The extracted devices alone now read 0.47 deg over the
schematic, because the shared actives give the drawn fingers less drain and source area
than the schematic's devices carry. On the previous sizes and layout the fit read 0.64 deg
high, and on the hand sizes of the first boosted trial 0.32 deg high.

``tests/test_11_parasitics.py`` reads both records rather than building the extraction,
checks the 1 deg bound, checks that each record's hashes match the committed fit and sizes,
and runs the annotated schematic again to match the record's figure.
