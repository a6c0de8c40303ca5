Layout of fc_ota
================

The layout is drawn by ``siktafold layout fc_ota`` (``src/siktafold/layout/fc_ota.py``) from
the kit's SG13_dev PCells. The NMOS rows sit in one ptap ring and the PMOS rows in one ntap
ring inside one n-well above it. A ring has a tap bar across it only where its rows would
otherwise lie farther from a tap than the latch-up rules LU.a and LU.b allow (20 um, kept
to 19 um), which splits the PMOS ring of the committed sizes in two. Every signal net has
one Metal3 column running over the rows, and each row's Metal2 track of a net runs from its
strips to that column and no further.

.. figure:: figures/layout/fc_ota.png

   The committed layout, drawn by ``make layout-figure``: the NMOS ring below, the PMOS
   ring with its cross bar above.

Rows
----

A row is a sequence of fingers. The generator turns each finger so that neighbours share a
strip wherever their nets allow (a small dynamic programme over the two directions of every
finger), then merges each run of fingers of one kind, width and length that share strips
into one PCell. Fingers of different devices share an active where they share a net, for
example the input pair's tail strips or the sources' vdd strips. Dummies are separate
PCells with every terminal on their supply, so LVS drops them.

.. list-table::
   :header-rows: 1
   :widths: 14 10 44 32

   * - Row
     - Ring
     - Devices, left to right
     - Pattern
   * - ``tail_0``, ``tail_1``
     - NMOS
     - dummy, MGN1/MGM1, MB7, MTAIL, MB2, MB1, MB4, MTAIL, MB8, MGM2/MGN2, dummy
       (``tail_1``: dummy, MTAIL, dummy)
     - MB1 in the middle of MTAIL with MB2 and MB4 beside it, the booster sinks interleaved
       in common centroid, the rest in one active where the vss strips allow
   * - ``mirror``
     - NMOS
     - MGC1/MGD1, MNC1, dummy, MNM1/MNM2, dummy, MNC2, MGD2/MGC2
     - the mirror in common centroid (ABBA and its mirror image) in one active, the
       booster cascodes interleaved
   * - ``pair_0``, ``pair_1``
     - NMOS
     - dummy, MIN1 block, MIN2 block, dummy (``pair_1``: MIN2 block first)
     - cross-coupled over the two rows, one active a row
   * - ``pcascode_0``
     - PMOS
     - MGL1/MGK1, MB5, dummy, MPC1 block, MPC2 block, dummy, MGK2/MGL2
     - MPC cross-coupled with ``pcascode_1``, the booster loads interleaved
   * - ``pcascode_1``
     - PMOS
     - dummy, MGS1/MGR1, dummy, dummy, MPC2 block, MPC1 block, dummy, dummy, MGR2/MGS2,
       dummy
     - each booster's input pair in common centroid between dummies
   * - ``source_0`` to ``source_3``
     - PMOS
     - dummy, MGT1, MSRC1 block, MB3/MB6, MSRC2 block, MGT2, dummy (the other rows:
       dummy, the two blocks, dummy, the order swapped on odd rows)
     - cross-coupled, over as many pairs of rows as keep each row near the widest row that
       can't fold; MB3 and MB6 interleaved (ABBA) between the two blocks, where the
       sources' centroid is, and sharing their actives

The input pair, the sources and the PMOS cascodes are cross-coupled quads: each device has
one block in each of two rows, on the left in one row and on the right in the other, so both
centroids fall on the middle. They are not interleaved finger by finger, because then each
folding node's track runs the whole width of every row it has strips in. A first version of
this generator interleaved the pair and the sources as ABBA and carried 73 fF on each
folding node at the previous sizes, against 55 fF for the quads with the same columns, and
gave 62.9 deg at ff after extraction against 63.4 deg (scratch runs in this checkout, not
kept). Within a block the strips run tail, fold, tail (or vdd, fold,
vdd), so every folding strip serves two fingers, and each folding node's strips lie on one
side of the middle in each row. A device with an odd finger count puts the extra finger in
the first row, which moves its centroid by less than one row pitch vertically. The mirror
and each matched pair of the boosters (MGS/MGR, MGL/MGK, MGN/MGM, MGC/MGD) are interleaved
as ABBA followed by its mirror image, which centres both devices exactly for an even finger
count and to within half a finger for an odd one.

Booster 2 is drawn as the mirror image of booster 1 in every row, from the partners in
``topology.BOOSTERS``, and the generator refuses partners of unequal size. Each part of a row
(booster 1, the middle, booster 2) is merged on its own, so that the two ends stay mirror
images.

The input pair and the mirror row do not fold, and the widest of them sets the width that
the tail, the sources and the PMOS cascodes fold to (with 10 % to spare). The pair sits at
the top of the NMOS ring, and the PMOS cascodes and the sources above it in the PMOS ring,
so that the folding nodes' columns are short. The PMOS cascodes' second row shares its place
with the booster input pairs.

Columns
-------

Every signal net gets one Metal3 column over the rows, on a 0.6 um pitch from the middle
of the block:

- fold1 and fold2 take the columns either side of the middle, with a vss column between
  them and the next column on their outer side left empty, so both folding nodes see the
  same neighbours. A vss column on the outer side as well added 5 fF to each folding node
  and cost 0.15 deg of phase margin at ff, so it was left out.
- The partners mir and out, inp and inn, low1 and low2, g1 and g2 and each booster's inner
  nets take columns at the same distance from the middle, as near the middle of what they
  connect as a free pair allows.
- The bias nets and tail take the free column nearest the middle of what they connect.

A gate bus takes its via where its column crosses it, or else at its nearer end with a
Metal2 stub along the bus to the column. Where two nets' stubs would meet on Metal2, the
longer one rises from its via to a lane beyond the bus (0.52 um pitch, at most four lanes)
and runs to its column there, and the row's outline grows by its lanes. A row whose via pads
meet, whose stubs cross each other's vias or need more lanes, or whose plan changes width
between its two passes is refused. The committed sizes need no lane.

Other sizings
-------------

The generator draws every sizing of the topology, not only the committed one. The input
pair and the mirror's common centroid set the target width as before, and every other group
folds only where a row of it would be longer than the target with 10 % to spare, so the
committed rows stay exactly as they are:

- The NMOS cascodes and the booster cascodes leave the mirror row and take rows of their
  own above it (``mirror_1`` and up), each row holding a share of every cascode.
- The booster sinks leave ``tail_0`` for rows of their own, and ``tail_0`` takes fewer MTAIL
  fingers once it runs 20 % past the limit.
- The booster tails leave ``source_0``, and the booster loads and input pairs leave the
  PMOS cascode rows, which then fold over as many pairs of rows as fit.
- The input pair folds over more pairs of rows, cross-coupled as before, once it is wider
  than 1.1 times the square root of 1.5 times the gate area of the whole sizing.

A cell whose rings come out more than 2.5 times as tall as wide, or over the box bound
below, is drawn again with eight wider targets, spaced evenly in ratio up to twice its
widest row, and the try furthest inside the bounds is kept. Every sizing must keep its
bounding box (n-well included) within these bounds:

==========================  =====
Bound                       Limit
==========================  =====
Longer over shorter side    3
Box over summed gate area   6
==========================  =====

The layout tests draw five sizings, and ``signoff run signoff/fc_ota.toml --only drc,lvs``
with ``-D schematics`` and ``-D layouts`` passed on each:

=======================================  ======  ======  =====  =====  ======  ===========
Sizes                                    Width   Height  Box    Gate   Aspect  Box to gate
                                         um      um      um2    um2
=======================================  ======  ======  =====  =====  ======  ===========
committed (``designs/fc_ota``)           62.3    117.6   7322   1938   1.89    3.78
``runs/sizing/fc_ota``                   61.3    120.9   7415   1341   1.97    5.53
``runs/sizing/light_load``               93.9    164.6   15455  3413   1.75    4.53
``runs/sizing/heavy_load``               74.8    148.6   11122  2627   1.99    4.23
long case (``tests/cases/layout``)       93.9    132.0   12397  4183   1.40    2.96
=======================================  ======  ======  =====  =====  ======  ===========

The references (MB1 to MB8), MB5 and the mirror's common centroid do not fold. A sizing
that gives them tens of fingers draws a wide cell: the committed sizes with MB1, MB2 and MB4
at 60 fingers come out 570.6 um by 97.7 um, which the tests keep as an expected failure.

The long case is the committed sizing with MNC1 and MNC2 at 151 fingers of 0.69 um and
MTAIL at 103 fingers of MB1's 10 um, which the previous generator drew in single rows.
``runs/sizing/fc_ota`` stopped before on the gate stubs of low1 and vbpc in ``pcascode_1``,
and the two load cases came out 1418 um and 1004 um long on the booster loads.

The wires of another sizing are sized from ``designs/fc_ota/currents.toml``, which only
estimates its currents. A sizing whose currents would need a wider column or more cuts than
the generator draws is refused with the net and its current.

Wire sizing
-----------

``siktafold currents fc_ota`` writes each device's largest DC drain current over the five
process corners at 125 C into ``designs/fc_ota/currents.toml``, from the op bench on the
committed schematic; ``make layout`` refuses a currents file made from another schematic.
A finger carries its device's current over its finger count. A row's track on a net is
sized for the sum over every finger that the net touches in that row, a strip via for the
fingers on either side of its strip, a supply track's tie to the ring for the whole row at
each end, and a column for half the sum over all of the net's fingers, which is what enters
the net and leaves it.

The limits are the kit's maximum DC current densities of "SG13G2 Process Specification",
section 2.15: 1 mA/um on Metal1 (0.36 mA on any line up to 0.36 um wide), 2 mA/um on
Metal2 to Metal5 (0.6 mA up to 0.3 um), 0.3 mA a contact and 0.4 mA a via. They are stated
for 105 C. The kit gives no figure at 125 C and no rule to derate them, so they are used
unchanged at 125 C, which buys less than the document's stated life.

Every branch of the committed sizes fits the least width and one cut: the largest row
current is 339 uA on vss in the mirror row, the largest column current 250 uA on each
folding node, and each ring's Metal1 (0.84 um) carries the whole supply current of
587 uA at ff and 125 C. The record ``doc/runs/wires_fc_ota.txt`` lists every row, net, current, width
and cut count. A net that needed a wider column, or more than one Via2 cut, would be
refused rather than drawn.

Each reference sits in the row of the devices it sets. A mismatch between MB1 and MB2
moves both sources and so most of the supply current, which is why MB1 is drawn at the
centroid of MTAIL with MB2 beside it, and MB3 at the centroid of the sources. Before this
floorplan MB3 sat about 22 um from the sources' centroid and MB1 about 12 um from MTAIL's,
and the supply current spanned 523 uA to 599 uA over the 40 samples after extraction.

Results
-------

On the committed sizes, ``make size``, ``make antenna`` and ``signoff run
signoff/fc_ota.toml`` pass DRC (the latch-up rules included), LVS with 37 devices and 6
ports, the antenna deck's 31 rules, the finger readback and the four faults
(``doc/runs/signoff_fc_ota.md``). The bounding box is 62.3 um by 117.6 um, 7321.8 um2, over
the stretch row's 2000 um2. The NMOS reference family at 2.5 um and 10 um fingers added two
tail rows of 10 um fingers and widened the NMOS ring, the sources came a finger wider, and
the NMOS cascodes of 7.97 um fingers, widened for the crossings (``doc/crossings_fc_ota.rst``),
made the mirror row taller, so the box grew from 5474.2 um2 (57.4 um by 95.4 um) before the
bias was resized, and from 7118.2 um2 before the crossing mend. The PMOS ring holds six rows
in two openings.

The layout alone was judged first on the previous sizes (8394ec0), drawn by the present
generator with its single pair of source rows, against the layout that was signed off with
them (``doc/runs/signoff_fc_ota_previous_sizes.md`` against 8394ec0's
``doc/runs/signoff_fc_ota.md`` and ``doc/runs/parasitic_check_fc_ota.toml``). Each net's
capacitance is the sum of every capacitor of the extracted netlist that touches it:

=======  ===============  ==============
Net      Previous layout  Present layout
         fF               fF
=======  ===============  ==============
fold1    81.8             49.9
fold2    81.0             50.1
tail     94.7             51.2
inp      71.2             50.3
inn      70.7             48.9
mir      31.9             25.3
vbp      92.0             82.3
vbnc     43.0             20.3
vref     28.4             19.4
low1     20.1             16.9
g1       9.2              11.9
=======  ===============  ==============

On those sizes the phase margin at ff went from 62.32 deg to 63.46 deg after extraction
(65.64 deg on the schematic), the falling slew rate over mismatch from 42.09 V/us to
43.13 V/us, and the bounding box from 6666.8 um2 to 4143.1 um2. The gate of each NMOS
cascode (g1, g2) gained 2.7 fF, because its column now runs over the rows.

On the committed sizes the sources are a third wider and fold over four rows, so the
folding nodes carry 82.0 fF and 83.0 fF (``doc/runs/parasitic_check_fc_ota.toml``), and
extraction takes 1.27 deg of phase margin at ff (62.82 deg to 61.56 deg). Before the bias
was resized they carried 77.8 fF and 78.4 fF. MB3 and MB6 now sit between the two source
blocks, so each folding node's track crosses them. The wider NMOS cascodes add 6.8 fF to
mir and 1.3 fF to each cascode gate (g1, g2). The drawn devices
alone, with every wiring capacitor taken out, read 0.47 deg over the schematic, because
the shared actives give them less drain and source area than the schematic's devices
carry.
