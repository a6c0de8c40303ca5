Layout of fc_ota
================

The layout is drawn by ``siktafold layout fc_ota`` (``src/siktafold/layout/fc_ota.py``) from
the kit's SG13_dev PCells. The NMOS devices are placed in rows inside a ptap ring, and the PMOS
devices in rows inside an ntap ring in one n-well above it. Every signal net leaves its row on
Metal2 to a Metal3 column on the left or the right of the rings. The nets of the first half
(``fold1``, ``mir``, ``low1``, booster 1) take the left columns and their partners the right
ones, so the two halves are routed as mirror images.

Gain boosters
-------------

Each booster is placed beside the cascode that it drives. Its output (``g1``, ``g2``) and
the cascode's source (``low1``, ``low2``) set the booster's speed, so we keep both wires
short:

- MNC1 and MNC2 are no longer interleaved. MNC1 sits at the left end of the top NMOS rows and
  MNC2 at the right end. The booster holds ``low1`` and ``low2`` at ``vref`` whatever the
  cascodes' mismatch, so the common centroid buys nothing there.
- The booster devices sit at the outer ends of the rows nearest the boundary between the two
  rings, next to the columns of ``g1``, ``low1``, ``gs1``, ``gr1``, ``gd1`` and ``gt1``, which are the
  innermost six on the left.
- Booster 2 is the mirror image of booster 1 in every row. The generator draws it from the
  partners in ``topology.BOOSTERS`` and refuses partners of unequal size.

.. list-table::
   :header-rows: 1

   * - Row
     - Ring
     - Booster 1 devices (left end)
     - Gate bus sides
   * - ``ncascode_*``
     - NMOS, top
     - MNC1, MGC1, MGD1
     - ``g1`` above, ``vbnc`` below
   * - ``mirror_0``
     - NMOS
     - MGN1, MGM1
     - ``ibias`` below
   * - ``booster_pair_*``
     - PMOS, bottom
     - MGS1 and MGR1 as unit fingers, ABBA
     - ``low1`` above, ``vref`` below
   * - ``pcascode_0``
     - PMOS
     - MGL1, MGK1
     - ``gd1`` below
   * - ``source_0``
     - PMOS
     - MGT1
     - ``vbp`` above, shared with the sources

MB8 follows MB7 in the first tail row. ``vref`` and ``vbnc`` take right columns.

A row that carries booster devices is spread to the full width of its ring, with equal room
before and after its middle part. The PMOS rows stop short by the n-well's margin, so the
n-well ends where the ptap ring does. The cascode rows and the booster pair fold over more
rows when one row would hold them twice at more than 1.15 times the input pair's width. The
sinks, loads and tail share out their fingers over the rows that the mirror, pcascode and
source groups already fold into, and add no row of their own.

Results
-------

The table below was first made on the hand sizes of the first boosted trial. On the
committed sizes, decoded from ``runs/ga/fc_ota.json``, ``make signoff`` passes DRC, LVS, the
antenna deck, the finger readback and the four faults, and ``fc_ota.area_um2`` is 6666.8 um².
The wiring capacitance of the committed layout is in ``doc/runs/parasitic_check_fc_ota.toml``
(9.2 fF on g1, 9.8 fF on g2, 20.1 fF on low1 and 20.2 fF on low2). The figures below are
those of the hand sizes.

.. list-table::
   :header-rows: 1

   * - Check
     - Command
     - Result
   * - DRC, LVS
     - ``signoff run signoff/fc_ota.toml --only drc,lvs``
     - pass, 37 devices and 6 ports match
   * - Antenna
     - ``make antenna``
     - pass, 31 rules of the kit's deck
   * - Fingers
     - ``make fingers``
     - every device matches its sizes
   * - Area
     - ``fc_ota.area_um2`` of signoff
     - 7023.1 um² (97.34 um by 72.15 um)

Wiring capacitance from ``signoff extract signoff/fc_ota.toml``, summed over every capacitor
of ``build/extracted/fc_ota.spice`` that touches the net (to ground and to other nets):

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To vss (fF)
   * - ``g1``
     - 10.0
     - 2.8
   * - ``g2``
     - 10.5
     - 2.7
   * - ``low1``
     - 17.9
     - 4.0
   * - ``low2``
     - 17.4
     - 4.8

The largest single term of ``g1`` is 3.1 fF to ``low1``, from their neighbouring columns.
It sits in parallel with the gate-source capacitance of MNC1.

DRC and LVS were also run on the layouts of ``tests/cases/layout/sizes_other.toml``, whose
narrow input pair folds the booster pair and the cascodes over two rows each, and of a
scratch size set with ten cascode fingers and eight booster pair fingers that was not kept.
Both passed. The specification's benches were not run on the extracted boosted block.
