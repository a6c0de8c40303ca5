Sizing from the specification
=============================

A product team states a block by two files: its limits, in the form of
``signoff/fc_ota.limits.toml``, and a short specification that names the limits file and
gives the load, the supply, the common mode, the output range and the reference current
(``signoff/fc_ota.specification.toml``). ``siktafold size SPECIFICATION`` sizes the block
from these alone and writes its records to ``runs/sizing/NAME/``. No designer's choice is
typed for a case: the load and the other conditions reach every bench deck as parameters,
the margins are the measured ones of ``designs/margins.toml``, and the search, the check,
the plan and the genetic algorithm read every limit from the limits file.

Flow
----

The command runs these steps in order:

#. The design search (``siktafold search``) runs once for each topology, the plain folded
   cascode ``fc_plain`` and the gain-boosted ``fc_ota``. It is an iterated coordinate
   descent over every group's length, finger width and gm/ID, the source ratio, the bias
   ratios and, for ``fc_ota``, the booster's unity-gain and branch ratios. Each choice in
   turn takes the value of its grid with the least score while the others are held, and
   when a sweep over every choice changes nothing, four choices of the best point are moved
   at random (fixed seed) and the descent starts again. The search stops after 2000 points a
   topology, or after four such restarts without a better point.
#. Each point is sized by the plan (``siktafold.plan.size``): the input gm from the GBW
   level, the tail from the larger of twice the input current and the slew rate level times
   the load, the sources from the tail (O1), and the input gm raised until the estimated GBW
   reaches its level at each of the five corners. The plan's estimator then judges every
   binding row at its corners, with the margins, and the plan's own checks: the source
   ratio, the headroom of every stack device at both ends of the output range (50 mV over
   vdss) and, for ``fc_ota``, the booster's gain, range, speed and pole.
#. A point that meets every limit scores its estimated supply current at the worst
   corner. A point that misses scores above every one that meets them all, by the sum of
   its misses as fractions of their levels. The topology of least supply current among
   those with a point that meets every limit is chosen, or the nearest miss where none has
   one.
#. The plan's estimator was measured on one design, fc_ota, so the chosen topology's best
   points (the end of every descent, then the points of least score, eight in all) are
   planned and simulated at tt on the genetic algorithm's benches. The first that holds
   every constraint there is taken, or else the one of least cost (``check.json``).
#. The genetic algorithm deviates each group around the plan of that point
   ("An Operational Transconductance Amplifier Sizing Methodology with Genetic
   Algorithm-Based Optimization", section IV), 16 individuals over 6 generations at the
   five process corners, on the schematic without a wiring fit, because a new case has no
   layout. Its cost is the paper's weighted error sum (equations 16 and 17) and its
   constraints are every binding row with the margins.
#. The candidate handed over is decoded (``sizes.toml``) and its figures at the five
   corners are written beside the limits (``corners.txt``). It is the run's best where that
   held every constraint. Otherwise it is the candidate of least cost among those that met
   every limit at the five corners without margins, and the run's best only where none
   did, because the penalty sum can rank a candidate that misses a limit by a little ahead
   of one that meets every limit and misses a margin by more.

Margins
-------

The margins are measured on the committed fc_ota by ``siktafold margins fc_ota``, from the
schematic's record (``doc/runs/schematic_fc_ota_sim.txt``), the values after extraction of
the signoff run whose table is ``doc/runs/signoff_fc_ota.md`` (``doc/runs/signoff_fc_ota_values.csv``,
copied from that run's ``spec/values.csv``) and the plan's estimate of the same sizes. Each is the worst over the
five process corners, or over the 40 samples at tt. Gain and phase margin move by an
amount, the others by a fraction.

=====================  ============  ============  ============
Quantity               Extraction    Mismatch      Estimator
=====================  ============  ============  ============
Gain                   0.0002 dB     1.04 dB       0 dB
Gain at the ends       0.0002 dB     (none)        0 dB
GBW                    0.62 %        3.31 %        0.11 %
Phase margin           1.29 deg      0.94 deg      5.14 deg
Slew rate              4.30 %        7.54 %        24.8 %
Supply current         0.003 %       7.82 %        0.22 %
Offset sigma           (none)        (none)        32.8 %
=====================  ============  ============  ============

These are the margins that the sizing runs below were made with. The committed fc_ota was
resized since (its NMOS references sized from their share of the supply sigma, the plan's
slew and headroom taken with the tail at the follower's low end, and the NMOS cascodes and
booster loads widened for the crossings), and ``designs/margins.toml`` now holds the margins
measured on it:

=====================  ============  ============  ============
Quantity               Extraction    Mismatch      Estimator
=====================  ============  ============  ============
Gain                   0.0002 dB     0.49 dB       0 dB
Gain at the ends       0.0003 dB     (none)        0 dB
GBW                    1.17 %        1.53 %        0.15 %
Phase margin           1.39 deg      0.54 deg      5.90 deg
Slew rate              4.11 %        5.38 %        15.8 %
Supply current         0.002 %       3.03 %        0 %
Offset sigma           (none)        (none)        0 %
=====================  ============  ============  ============

The sizing runs were not made again with these margins.

A margin of zero means that the second figure was as good as the first or better at every
corner: the estimator reads the gain of the committed sizes low, for example. The
estimator's margins are those of the committed sizes. On other sizes the estimator errs by
other amounts, which the check by simulation below shows.

The genetic algorithm holds each row over the corners with the extraction margin, and each
row over mismatch samples at tt with the extraction margin and the mismatch spread. The
search adds the estimator's margin to both. The offset sigma is held by the search alone,
with the estimator's margin, because the genetic algorithm simulates no mismatch. The
output capacitance beside the load (0.288 pF for the runs below, 0.320 pF on the present
design) is the one that the schematic's GBW at tt shows with the gm that the plan estimates
there.

The estimator's margins hold near fc_ota only. It leaves out the input pair's gate
capacitance, which the follower benches see, and the booster's own poles, so the search is
held to lengths up to 2 um and finger widths of 1 um and more, the range over which fc_ota
was measured. Even so, six of the eight points checked at tt on fc_ota's specification
read slew rates about 36 % under their estimates, more than the measured 25 %
(``runs/sizing/fc_ota/check.json``).

Cases
-----

Three specifications were sized, each by ``siktafold size SPECIFICATION --jobs 8`` at
commit 1d28c06, with nothing else written for it. The later commits change no figure that these
runs read (names in the estimator's notes, the commands' arguments, the notes):

==========  =======  ========  =========  =========  =========  =======  =========
Case        Load pF  Gain dB   GBW MHz    PM deg     SR V/us    IDD uA   Offset mV
==========  =======  ========  =========  =========  =========  =======  =========
fc_ota      2        54        100        60         40         600      3
heavy_load  5        54        50         60         25         600      3
light_load  1        54        200        60         60         700      3
==========  =======  ========  =========  =========  =========  =======  =========

Each is a limits file with every binding row of ``signoff/fc_ota.limits.toml`` over the five
process corners and over 40 mismatch samples, at 1.2 V, with a common mode of 0.6 V, an
output range of 0.45 V to 0.75 V and a 10 uA reference. fc_ota's is the committed one;
the other two are ``tests/cases/sizing/heavy_load`` and ``light_load``, each a limits file
and a specification of eight lines.

The search, the check and the genetic algorithm of each case:

===========  ===================  ===================  ==========  ============  ============
Case         fc_plain search      fc_ota search        Point       First met     First with
                                                       checked     (of 96)       margins
===========  ===================  ===================  ==========  ============  ============
fc_ota       missed, MNC1 30 mV   444.6 uA, met        2nd of 8    1             41
             short at 0.75 V
heavy_load   missed, MNM1 21 mV   570.6 uA, missed,    1st of 8    32            none
             short at 0.45 V      MNC2 3.8 mV short
             at 0.45 V
light_load   missed, MNC1 36 mV   549.6 uA, missed,    1st of 8    none          none
             short at 0.75 V      MNC2 0.9 mV short
                                  at 0.45 V
===========  ===================  ===================  ==========  ============  ============

"First met" counts the candidates that the genetic algorithm simulated, once a chromosome,
until every limit of the rows over the corners was met at the five corners on the
schematic, without margins. "First with margins" counts them until one held every
constraint of the genetic algorithm. The plain folded cascode met no case. The best point
of each of its searches left a stack device 21 mV to 36 mV short of its headroom at one
end of the output range, and on fc_ota's specification it also read 53.5 dB to 53.9 dB of
gain against the 54 dB level and 2.9 deg to 3.7 deg under the phase margin level. Every
case chose ``fc_ota``.
No point of the eight checked held every constraint at tt in any case, so each run took the
one of least cost (``check.json``).

Figures of the candidate handed over, on the schematic, worst of the five process corners
(``corners.txt`` of each run):

============  =======  =======  =======  =======  =======  =======  =======
Case          Gain dB  Swing    GBW MHz  PM deg   SR+ / SR-         IDD uA
                       gain dB                    V/us
============  =======  =======  =======  =======  ================  =======
fc_ota        57.87    54.31    126.4    67.4     62.4 / 47.1       579.0
heavy_load    61.24    54.72    50.93    64.8     31.0 / 27.9       567.1
heavy_load,   62.63    55.83    51.96    61.8     29.8 / 27.1       572.1
24 x 10
light_load    57.36    52.84    215.9    62.0     100.2 / 88.0      637.8
light_load,   58.78    54.23    207.7    61.2     95.0 / 84.3       550.9
24 x 10
============  =======  =======  =======  =======  ================  =======

fc_ota and heavy_load meet every binding row on the schematic at the five corners. The
heavy case's best candidate misses one constraint of the tool's own: its sources stand at
1.143 ID5 by finger count, under the 1.2 of O1. Its GBW keeps 1.9 % over the limit at ss
and 4.6 % at tt, against the 0.6 % that extraction and the 3.3 % that mismatch took from
fc_ota, so it would stand within 0.6 % of the GBW limit over mismatch after extraction if
it lost what fc_ota lost. A second run from the same search with 24 individuals over 10
generations (``runs/sizing_attempts/heavy_load_larger_budget/``) met every limit first
with candidate 42 of 240 and kept its sources at 1.2 ID5 or more, but no candidate held
every constraint either: the one handed over draws 556.90 uA at tt against the 556.46 uA
that leaves room for the mismatch spread, and its slew rate at tt is 27.77 V/us against
28.04 V/us.

The light case misses the gain with the output at 0.75 V: 52.84 dB at fs against 54 dB,
with every other row met, and no candidate of its run met every limit. The estimator put
that gain at 54 dB or more for the chosen point, with its measured margin of 0 dB, so it
reads the PMOS stack at the top of the output range high at these sizes (a PMOS cascode of
0.3 um on 1 um fingers). Six of the eight points checked at tt failed a transient bench
outright (a settling or slew measure found no crossing), and the two that ran stood
2.4 deg and 2.5 deg under the phase margin floor at tt. The case stays in as a listed miss,
with its pending row.

A second run of the light case from the same search, with a genetic algorithm of 24
individuals over 10 generations (``siktafold size ... --reuse-search --population 24
--generations 10``, records in ``runs/sizing_attempts/light_load_larger_budget/``), met
every limit on the schematic at the five corners, first with candidate 78 of 240. No
candidate held every constraint with its margins: the one handed over stands 0.06 deg
under the phase margin floor at ff and 0.50 deg under it at tt with the mismatch spread.

fc_ota against its committed design
-----------------------------------

The committed fc_ota was sized from the point of ``designs/fc_ota/point.toml``, chosen
before the search existed, and its genetic algorithm ran with the fitted wiring of its
layout. On the schematic at the five corners (``doc/runs/schematic_fc_ota_sim.txt`` and ``runs/sizing/fc_ota/corners.txt``):

==================  =================  ====================
Figure, worst       Committed          From the specification
==================  =================  ====================
Gain dB             60.99 (sf)         57.87 (sf)
Swing gain dB       56.01 (ff 0.75 V)  54.31 (sf 0.75 V)
GBW MHz             114.29 (ss)        126.44 (ss)
PM deg              63.91 (ff)         67.39 (ff)
SR rise V/us        60.51 (ss)         62.43 (ss)
SR fall V/us        49.65 (ss)         47.05 (ss)
IDD uA              577.74 (ff)        578.98 (ff)
Sum of W L um2      1437.2             1340.7
==================  =================  ====================

The sizing from the specification draws the same current, with more GBW and phase margin
and 3.1 dB less gain; at the 0.75 V end it keeps 0.31 dB over the limit, where the
committed design keeps 2.01 dB. Its search point takes the NMOS cascodes at the least
length (0.13 um, held by the boosters) and an input pair of 174 fingers of 1.42 um, which
the layout generator was not built for. It was not drawn or signed off. The estimator put
the point at 444.6 uA, and the genetic algorithm raised the tail and sources to meet the
slew rate with the mismatch spread at tt, because the estimator reads the slew rate high.

A first run, before the estimator gave the gain at the ends of the output range, chose a
point whose best candidate missed that gain by 2.24 dB (51.76 dB at fs with the output at
0.75 V). It ran at commit 61597b3, and its records are kept in
``runs/sizing_attempts/fc_ota_first/``.

