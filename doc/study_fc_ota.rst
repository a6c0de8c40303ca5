Sizing study of fc_ota
======================

The paper "An Operational Transconductance Amplifier Sizing Methodology with Genetic
Algorithm-Based Optimization" reports its result beside the equation-based design and a
uniformly over-sized design, for power and area (section V, tables 1 to 4). We make the
same comparison on fc_ota, judge all three designs after extraction with the sign-off
benches, and count how many simulated candidates the two-layer method and two other searches
need before every binding row is met.

``siktafold study fc_ota`` builds the designs and judges them in four stages, each of which
can be run alone with ``--stage``:

- ``designs`` writes the three sizes files and schematics into ``build/study/`` and the
  over-sizing grid into ``runs/study/oversize.txt``.
- ``layouts`` draws each design with the layout generator of fc_ota, its wires sized from
  its own branch currents at 125 C.
- ``signoff`` runs ``signoff run signoff/fc_ota.toml --only drc,lvs,pex,spec`` on each
  design with ``-D schematics=build/study/DESIGN -D layouts=build/study/DESIGN`` and keeps
  its specification table and values in ``runs/study/DESIGN/``. A missed row is a finding
  and the stage goes on, but DRC, LVS and extraction must pass.
- ``report`` writes the tables below into ``runs/study/summary.txt``.

``siktafold searches fc_ota`` runs the searches of the sample-efficiency comparison and
keeps their records in ``runs/study/searches/``.

The three designs
-----------------

- The equation-only design is the plan of ``build/fc_ota/plan.toml`` unchanged
  (``doc/plan_fc_ota.rst``).
- The two-layer design is the committed sizing, the best chromosome of
  ``runs/ga/fc_ota.json`` decoded around that plan with its NMOS cascode and booster load
  vectors set for the crossings (``doc/ga_fc_ota.rst``, ``doc/crossings_fc_ota.rst``).
- The over-sized design is the plan with every device but the bias generator widened by one
  factor, the least of the grid 1.0, 1.1, ..., 2.0 at which every binding row is met on the
  schematic at the five process corners. The bias generator keeps its planned sizes, so
  every mirror ratio and every branch current grows with the factor while each device keeps
  its current density, which is how the paper's over-sizing raises gain, slew rate and GBW.
  A mirror output keeps its reference's finger width and takes the factor in whole fingers.

The grid was judged by the benches of the genetic algorithm on the schematic without the
wiring fit (``runs/study/oversize.txt``). Worst figures over the five corners:

======  =======  ========  =======  ======  =======  ======  ====
Factor  Gain dB  Swing dB  GBW MHz  PM deg  SR V/us  IDD uA  Met
======  =======  ========  =======  ======  =======  ======  ====
1.0     62.90    57.86     115.5    61.12   48.6     462.3   yes
1.1     62.84    57.79     123.7    58.76   51.1     496.6   no
1.2     62.86    57.82     137.3    54.77   56.8     542.3   no
1.3     62.86    57.80     144.6    51.84   58.3     577.2   no
1.4     63.13    58.05     154.9    49.24   62.6     611.8   no
1.5     62.73    57.74     164.3    48.44   66.9     695.8   no
2.0     62.90    57.88     201.6    39.59   81.4     879.6   no
======  =======  ========  =======  ======  =======  ======  ====

The least factor that meets every row is 1.0, so the over-sized design is the
equation-only design, and it was judged once. Every factor above it loses phase margin. The
gain does not move, because each device keeps its current density, and the GBW grows with
the current into a load that the block does not scale. The folding and mirror poles stay
where they were, so the phase margin falls by 2 to 4 deg for each tenth of the factor.
Over-sizing of this kind buys slew rate and GBW where the plan is short of them, and on
fc_ota the plan is short of neither. What it is short of after extraction is phase margin, which
over-sizing takes away.

After extraction
----------------

Both designs were laid out and passed DRC, LVS and extraction. The equation-only design
ended ``SIGNOFF FAIL`` on the phase margin, and the two-layer design met every row (its
values are those of the committed sign-off record, ``doc/runs/signoff_fc_ota.md``). From
``runs/study/summary.txt``:

==========================  ===============  ===============
Figure                      Equation-only    Two-layer
==========================  ===============  ===============
Supply at tt                449.0 uA         559.2 uA
Supply at ff, the most      462.3 uA         576.0 uA
Power at tt (1.2 V)         0.539 mW         0.671 mW
Gate area, sum of W L       1757.6 um2       1937.7 um2
Bounding box                6721.2 um2       7321.8 um2
GBW CL / IDD at tt          523.0 MHz pF/mA  414.7 MHz pF/mA
==========================  ===============  ===============

The supply at ss, sf and fs is 435.9, 449.0 and 448.9 uA for the equation-only design and
542.7, 559.3 and 559.0 uA for the two-layer design.

Each binding row's worst figure after extraction and its margin to the limit:

========================  ======  =========================  =========================
Row                       Limit   Equation-only              Two-layer
========================  ======  =========================  =========================
dc_gain                   54      62.90 (+8.90, ff)          61.30 (+7.30, ff)
dc_gain_swing             54      57.86 (+3.86, ff 0.75 V)   56.29 (+2.29, ff 0.75 V)
gbw                       100     114.26 (+14.26, ss)        112.66 (+12.66, ss)
phase_margin              60      59.40 (-0.60, ff)          61.56 (+1.56, ff)
slew_rise                 40      55.75 (+15.75, ss)         59.75 (+19.75, ss)
slew_fall                 40      46.68 (+6.68, ss)          49.29 (+9.29, ss)
supply_current            600     462.33 (+137.67, ff)       575.96 (+24.04, ff)
dc_gain_mismatch          54      62.71 (+8.71)              60.84 (+6.84)
gbw_mismatch              100     115.75 (+15.75)            114.18 (+14.18)
phase_margin_mismatch     60      59.44 (-0.56)              61.81 (+1.81)
slew_rise_mismatch        40      55.86 (+15.86)             59.27 (+19.27)
slew_fall_mismatch        40      46.29 (+6.29)              48.49 (+8.49)
supply_current_mismatch   600     462.24 (+137.76)           576.12 (+23.88)
offset_sigma              3       1.03 (+1.97, sf)           1.28 (+1.72, sf)
========================  ======  =========================  =========================

Gain, GBW and slew rate are in dB, MHz and V/us, the phase margin in degrees, the supply in
uA and the offset in mV; the mismatch rows are the worst of 40 samples at tt.

The equation-only design misses the phase margin after extraction by 0.60 deg at ff and
0.56 deg over mismatch, and meets every other row with wide margins. The two-layer design
has 2.2 deg more phase margin at ff, and 2.6 V/us more falling slew rate at ss, for 114 uA
more supply current at ff (24.6 %), 180 um2 more gate and 601 um2 more box. Most of the
current went to the sources, which the genetic algorithm took from 33 to 43 fingers. That
raised the folding node's pole and the slew current, and it left the figure of merit 21 %
lower. The crossing mend took about 0.9 deg of that phase margin back. Unlike the
paper's examples, the two-layer design here draws more power and area than the
equation-only design, because the plan's phase margin estimate reads 5 deg high
(``doc/plan_fc_ota.rst``) and the plan stops short of the margin that extraction takes.
The two-layer design is the only one of the three that is signed off.

Sample efficiency
-----------------

``siktafold searches fc_ota --method METHOD --seed N`` runs one search and
``siktafold searches fc_ota --summary`` counts them (``runs/study/searches/summary.txt``).
Every search judges its candidates exactly as ``siktafold optimise fc_ota`` does: the same
benches at the five judging corners, the same constraints with their margins and the same
cost, on the schematic with the fitted wiring capacitance of ``designs/fc_ota/parasitics.toml``
and around the plan of ``build/fc_ota/plan.toml``. Each run has a budget of 96 unique
candidates, six generations of 16, and three fixed seeds (1, 2 and 3).

- two-layer: the project's genetic algorithm around the plan, its first generation holding
  the planned chromosome.
- classical: the same genetic algorithm, operators, gene groups and 6 bits a group, with
  each group's vector read as a plain binary number over the group's whole range (finger
  widths from 0.3 um to 10 um, the tail from 1 to 21 fingers and the sources from 1 to 49)
  and a first generation that is all random. Lengths, the other finger counts and the bias
  stay at the plan's values, as in the two-layer method.
- de: scipy's differential evolution over the same variables and bounds, a population of 16,
  each point rounded to the 10 nm grid and to whole fingers before it is judged.

The count is the number of unique candidates simulated until one first meets every limit of
the specification's rows over the corners (gain, the gain at the ends of the output range,
GBW, phase margin, both slew rates and the supply current) at the judging corners, without
margins:

==========  ======  ======  =============  ======  ===========  ==============
Method      Seed 1  Seed 2  Seed 3         Median  Spread       Ratio
==========  ======  ======  =============  ======  ===========  ==============
two-layer   13      10      10             10      10 to 13     1.00
classical   48      15      none in 96     48      15 to none   4.80
de          46      36      18             36      18 to 46     3.60
==========  ======  ======  =============  ======  ===========  ==============

The classical run of seed 3 met no limit set within its budget, and its best cost was
1000.03, a constraint missed (98.4 MHz of GBW at ss). The best costs of the other runs were
0.126, 0.102 and 0.178 for the two-layer method, 0.074 and 0.202 for the classical one, and
0.122, 0.148 and 0.196 for de.

.. figure:: ../runs/study/searches/best_cost.png

   Least cost so far against unique candidates judged, for the nine runs. A cost above 1000
   misses a constraint, and a dot marks where every limit is first met.

The two-layer method met the limits first after a median of 10 candidates, and the other
two searches needed 3.6 and 4.8 times as many. Three points temper that ratio:

- In all three two-layer runs the first candidate that met the limits was one of the random
  individuals of the first generation, not an offspring. The planned chromosome alone misses
  the phase margin with the fitted wiring (58.96 deg at ff). The count therefore measures how
  much of the box of plus or minus 48 % around the plan meets the limits, which is what the
  plan contributes.
- The least best cost of the nine runs belongs to a classical run (0.074), so within 96
  candidates the plan buys a faster first feasible design, not a better final one.
- Three seeds are few, and the classical spread runs from 15 to more than 96. For one seed
  the classical run's first 15 random chromosomes are those of the two-layer run, read on
  another scale.
