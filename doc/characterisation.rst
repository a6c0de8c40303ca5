Characterisation of sg13_lv_nmos and sg13_lv_pmos
==================================================

The equation plan reads its process terms from operating points of the kit's own devices,
not from textbook constants. ``siktafold characterise`` sweeps VGS for ``sg13_lv_nmos`` and
``sg13_lv_pmos`` in ngspice and stores every operating point in a table under
``build/char/``. The reader in ``siktafold.tables`` interpolates these tables at a group's
length, finger width, bias and corner. The terms are those of equations 7 to 9 in section III
of "An Operational Transconductance Amplifier Sizing Methodology with Genetic
Algorithm-Based Optimization".

Sweep
-----

The sweeps are set in ``designs/characterisation.toml``. The full sweep covers:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Axis
     - Values
   * - Length
     - 0.13, 0.3, 0.5, 1, 2, 3 and 4 um
   * - VDS
     - 0.05 V to 0.35 V in 50 mV steps, 0.45 V, 0.6 V and 0.9 V
   * - VSB
     - NMOS 0 to 0.45 V and PMOS 0 to 0.6 V, in 0.15 V steps
   * - VGS
     - 0 to 1.2 V in 10 mV steps
   * - Finger width
     - 0.3, 0.5, 1, 2, 3.5, 4, 6, 8 and 10 um for both device types, drawn as 4 fingers,
       so that the design search can give any group any of them (the two narrowest are
       there for the bias diodes). Every group's finger width of
       ``designs/fc_ota/point.toml`` is added where it is not among them; before a design
       point exists, the widths of the sizes file are taken instead.
   * - Process and temperature
     - tt, ss, ff, sf and fs at 27 C, and ss and ff at -40 C and 125 C

The PMOS is driven with the same magnitudes at the opposite sign, and its table holds
magnitudes. Each table is one ngspice run: one DC sweep of a shared gate source over one
instance for each length, drain and bulk voltage, with every source terminal at 0 V, so that
VGS, VDS and VSB are exact. Each point stores ID, gm, gmb, gds, vth, vdss and the capacitances
cgg, cgd, cdd with the overlap capacitances cgsol and cgdol and the drain junction
capacitance cjd. The reader adds the overlaps and the junction, so its gate capacitance is
cgg + cgsol + cgdol, its gate-drain capacitance cgd + cgdol and its drain capacitance
cdd + cjd + cgdol.

The VSB axis reaches the gain boosters planned on the NMOS cascodes (G3 of the design
review). The PMOS input pair of a booster has its well at vdd and sits at VSB 0.4 V to
0.55 V, and its NMOS devices at up to about 0.45 V. The sweep file therefore gives VSB
for each device (``vsb = {nmos = [...], pmos = [...]}``), so that the NMOS tables do not
carry the PMOS range. A single list still serves both devices, as in the test sweeps. We
kept the 0.15 V step up to the top. In a scratch sweep that was not kept (0.3 and 10 um
fingers, all lengths, tt at 27 C and ss and ff at -40 C and 125 C), reading VSB 0.45 V
from a step of 0.3 V put the PMOS VGS at a given gm/ID up to 4.4 mV off and its current
density up to 3.7 % off, at L = 0.13 um, VDS 50 mV and gm/ID 20 at ff and 125 C. The 50 mV drain point is there for
devices at small VDS, for example a cascode near the end of the output range.

A sweep is bounded by its point count. The sweep file gives ``max_points``, and a sweep
that would exceed it is refused before anything runs. The full sweep is 135 tables, each
of 33,880 points for the NMOS and 42,350 points for the PMOS, 5,107,410 points in all. The
drain voltage is swept at ten values rather than two because the plan reads gds at each
device's own VDS. Between 0.25 V and 0.6 V a linear interpolation overstated the cascodes'
gds and put the plan's gain estimate 3.9 dB under the ac bench. CI runs the full sweep
through ``make check``, because the plan and its tests read it. The run that made the
figures below simulated every table in 221 s with four workers (``--jobs 4``) on a machine
shared with other runs. A rerun removes the tables of another sweep from the folder, so
that the reader never interpolates between tables of two sweeps.

The runs go through one executor (``siktafold.executor``) with a worker for each core, or
as many as ``--jobs`` gives. Each worker owns one run folder, and each ngspice run has one
thread. A progress line is printed as tables finish. Every table holds the corner, temperature, finger width, the SHA-256 of
the model files (``cornerMOSlv.lib``, the three ``sg13g2_moslv`` libraries and
``psp103.osdi``), the ngspice version and a key over all of these with the sweep axes. A
rerun reuses a table whose key matches and simulates the rest.

Reader
------

``Tables(folder).point(device, corner, temp, l, finger_width, vds, vsb, vgs=... or
gm_id=...)`` returns an operating point per um of width. Length, finger width, VDS and VSB
are interpolated linearly between table values, and the bias is either a VGS or a gm/ID on
the strong-inversion side of the gm/ID peak. From the point, the plan takes:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Term
     - Form
   * - gm/ID
     - gm/ID read directly
   * - ID/W
     - current density in A/um, at the group's finger width
   * - VA
     - ID/gds
   * - K
     - gm^2/(2 ID W/L), from equations 7 and 9 together, which needs no overdrive voltage
   * - gmb
     - per um of width; the plan adds it to a cascode's gm
   * - vdss, vth
     - as the model reports them
   * - capacitances
     - per um of width, with the overlaps as above

The square-law K from the overdrive, 2 ID/((W/L)(VGS - vth)^2), is given only as a
diagnostic (``k_overdrive``). Near gm/ID 17 the overdrive is close to zero: the full sweep
gives -7 mV for the NMOS at ss, 125 C, L = 0.5 um, where the overdrive K is 0.0167 A/V^2
against 6.1e-5 A/V^2 from the gm form.

The reader refuses, with a message naming the table and the point:

- a table made from other model files than the kit's,
- a table with a missing field or a value that is not finite,
- a file that is not a readable table,
- a length, finger width, VDS, VSB, VGS or gm/ID outside the table, and a corner or
  temperature that was not swept,
- a point whose ID, gm or gds is not positive.

Finger width
------------

The PSP models of this kit change the current density with the finger width (O6 of the
design review). At tt, 27 C, L = 1 um, VDS 0.6 V and VGS 0.5 V, NMOS fingers of 0.3 um
carry about 0.77 times the current per um of 10 um fingers, and 4 um fingers about 0.86
times. PMOS fingers of 0.3 um carry about 1.28 times that of 10 um fingers. A group is therefore
always read at its own finger width.

.. figure:: figures/characterisation/finger_width.png

   Current density of each finger width relative to 10 um fingers, tt, 27 C, L = 1 um,
   VDS 0.6 V. Made by the run recorded in ``doc/figures/characterisation/run.toml``.

Curves
------

Each figure shows gm/ID against ID/W and gm rds against gm/ID for every length of one
device at one process corner and temperature, with 10 um fingers, VDS 0.6 V and VSB 0.
gm rds is drawn on the strong-inversion side of the gm/ID peak only, as the reader uses it.
All figures were made by ``siktafold characterise --sweep full --jobs 4 --plots
doc/figures/characterisation`` in the run recorded in
``doc/figures/characterisation/run.toml`` (135 tables simulated, 5,107,410 points).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Condition
     - sg13_lv_nmos
     - sg13_lv_pmos
   * - tt, 27 C
     - .. image:: figures/characterisation/nmos_tt_27C.png
     - .. image:: figures/characterisation/pmos_tt_27C.png
   * - ss, 27 C
     - .. image:: figures/characterisation/nmos_ss_27C.png
     - .. image:: figures/characterisation/pmos_ss_27C.png
   * - ff, 27 C
     - .. image:: figures/characterisation/nmos_ff_27C.png
     - .. image:: figures/characterisation/pmos_ff_27C.png
   * - sf, 27 C
     - .. image:: figures/characterisation/nmos_sf_27C.png
     - .. image:: figures/characterisation/pmos_sf_27C.png
   * - fs, 27 C
     - .. image:: figures/characterisation/nmos_fs_27C.png
     - .. image:: figures/characterisation/pmos_fs_27C.png
   * - ss, -40 C
     - .. image:: figures/characterisation/nmos_ss_-40C.png
     - .. image:: figures/characterisation/pmos_ss_-40C.png
   * - ss, 125 C
     - .. image:: figures/characterisation/nmos_ss_125C.png
     - .. image:: figures/characterisation/pmos_ss_125C.png
   * - ff, -40 C
     - .. image:: figures/characterisation/nmos_ff_-40C.png
     - .. image:: figures/characterisation/pmos_ff_-40C.png
   * - ff, 125 C
     - .. image:: figures/characterisation/nmos_ff_125C.png
     - .. image:: figures/characterisation/pmos_ff_125C.png

Tests
-----

``tests/test_07_characterise.py`` builds a small sweep of its own (``tests/cases/
char_sweep.toml``, 480 points) and checks:

- one table point of each device against an independent ``.op`` run: ID, gm and gds within
  1 %, and vth, vdss and the three capacitances of the reader within 1 %,
- the ratio of current densities at 2 um and 10 um fingers against two ``.op`` runs of the
  same 40 um drawn both ways, within 2 %,
- a finite K at a point with VGS below vth,
- a NaN, a missing field, a garbled file, a table of other model files, points outside the
  table, a missing ngspice and the kit name ``nokit``, each of which must fail,
- reuse of unchanged tables, and a new run when an axis changes,
- the point-count bound, one point over it, for one VSB list and for one list a device,
- a VSB table with a device missing, a device other than nmos and pmos, a value past 1.2 V,
  a value that is not a number and a falling list, and a VDS of 49 mV, each of which must
  fail with the field's name,
- the common range of two tables with unequal axes, in both orders.

It also reads the tables of the full sweep in ``build/char``, and fails when they are
missing or were made from other inputs. At the bias of the gain boosters (G3) it compares
three points at L = 1 um and 2 um fingers with ``.op`` runs at the VGS the reader returns:
``sg13_lv_pmos`` at VSB 0.5 V, VDS 0.3 V and gm/ID 18, ``sg13_lv_nmos`` at VSB 0.4 V,
VDS 0.3 V and gm/ID 15, and ``sg13_lv_nmos`` at VDS 50 mV, VSB 0.15 V and gm/ID 15. vth
must agree within 2 mV, and ID, gm and gds within 1 %. Read at the old table edge
(VSB 0.3 V or VDS 0.1 V), each point must miss by more than three times these
tolerances; the PMOS vth is then 28 mV low. A VSB of 0.65 V for the PMOS, 0.5 V for the
NMOS and a VDS of 40 mV must be refused with the axis named, and the table tops
themselves must be read.
