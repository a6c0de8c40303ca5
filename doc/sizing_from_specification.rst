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
#. The best candidate is decoded (``sizes.toml``) and its figures at the five corners are
   written beside the limits (``corners.txt``).

Margins
-------

The margins are measured on the committed fc_ota by ``siktafold margins fc_ota``, from the
schematic's record (``doc/runs/schematic_fc_ota_sim.txt``), the values of its signoff run
after extraction (``doc/runs/signoff_fc_ota_values.csv``, copied from that run's
``spec/values.csv``) and the plan's estimate of the same sizes. Each is the worst over the
five process corners, or over the 40 samples at tt. Gain and phase margin move by an
amount, the others by a fraction.

MARGINS_TABLE

The genetic algorithm holds each row over the corners with the extraction margin, and each
row over mismatch samples at tt with the extraction margin and the mismatch spread. The
search adds the estimator's margin to both. The offset sigma is held by the search alone,
with the estimator's margin, because the genetic algorithm simulates no mismatch. The
output capacitance beside the load (0.288 pF) is the one that the schematic's GBW at tt
shows with the gm that the plan estimates there.

The estimator's margins hold near fc_ota only. It leaves out the input pair's gate
capacitance, which the follower benches see, and the booster's own poles, so the search is
held to lengths up to 2 um and finger widths of 1 um and more, the range over which fc_ota
was measured. Points of the search simulated at tt still read lower slew rates than their
estimates by more than the measured 25 % (``check.json`` of each run).

RESULTS
