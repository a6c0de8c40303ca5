Design review table
===================

Each finding of the design review of the sizing flow is listed with what covers it in this
repository: a test, a sign-off item, a run, or the pending row of the part that is not built
yet. The findings are described in the design review of the plan. Rows of ``signoff/pending``
are named by their key.

Findings of the first round
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - Finding
     - Fix carried
     - Covered by
   * - O1
     - SR = min(ID5, 2 Isource - ID5)/CL, every source at 1.2 ID5 or more
     - First sizing: each source at 1.26 ID5 at tt (``doc/fc_ota_first_sizing.rst``). The tran
       bench at every corner and over 40 mismatch samples in every ``signoff run`` (rows
       slew_rise, slew_fall and their mismatch rows). The plan's test of the slew relation
       waits for the plan: pending row ``project:plan``.
   * - O2
     - Bias devices keep their planned sizes in the genetic algorithm
     - The sizes file fixes every bias device (group bias) apart from the groups. The test on
       two chromosomes that differ only in the tail vector waits for the decoder: pending row
       ``project:genetic_algorithm``.
   * - O3
     - Stages write under ``build/``, committed copies change only through ``siktafold update``
     - ``siktafold netlist`` writes ``build/cells/fc_ota.spice`` and ``siktafold update``
       copies it (``tests/test_02_netlist.py``); the ``[[rebuilt]]`` pair of
       ``cells/fc_ota.spice`` in every ``signoff run``. The two decoder_sign faults wait for
       the decoder: pending row ``project:decoder_sign``.
   * - O4
     - Corrected equation 6 with the input device at the folding node
     - First sizing: the gain estimate uses it (52.2 dB against 53.4 dB from the ac bench at
       tt). The plan's test against the ac bench at tt and ss: pending row ``project:plan``.
   * - O5
     - Cascode bias diodes at reduced W/L, sized for vdss plus 50 mV under each cascode
     - ``siktafold.headroom`` and ``tests/test_06_headroom.py`` at the five process corners.
       The crossings wait for the crossing report: pending row ``project:crossing_report``.
   * - O6
     - Each group has a finger width, kept between 0.3 um and 10 um
     - ``tests/test_01_sizes.py`` (both width bounds, the 10 nm grid). The characterisation
       sweeps every finger width of the sizes file, and
       ``test_current_density_follows_finger_width_as_the_model_does`` in
       ``tests/test_07_characterise.py`` compares the tables' current density at 2 um and
       10 um fingers with two operating-point runs of the same 40 um drawn both ways. The
       decoder test at both width bounds waits for the decoder: pending row
       ``project:genetic_algorithm``.
   * - L2
     - A failed measure, an error exit or a missing or non-finite figure voids a run
     - ``siktafold.spice.parse`` and ``tests/test_05_benches.py`` (a garbled deck, ngspice
       absent, a deck with no unity-gain crossing). The genetic algorithm's handling of
       failed candidates: pending row ``project:genetic_algorithm``.
   * - L3
     - Headroom over the whole output range, extremes as stretch rows, crossings run
     - The project rows ``dc_gain_swing`` at 0.45 V and 0.75 V output, the stretch rows at
       ss_hot and ff_cold in every ``signoff run``. The crossing report and the plan's
       headroom check: pending rows ``project:crossing_report`` and ``project:plan``.
   * - L4
     - K from the operating point, non-finite table values refused
     - ``siktafold.tables`` gives K as gm^2/(2 ID W/L) and the overdrive form only as a
       diagnostic. In ``tests/test_07_characterise.py``,
       ``test_negative_overdrive_gives_a_finite_k`` reads a point with VGS below vth, and
       ``test_nan_in_a_table_fails`` a table with one NaN. The full sweep shows the failing
       case: at ss, 125 C, L = 0.5 um and gm/ID 17 the overdrive is -7 mV. The plan's use of
       K waits for the plan: pending row ``project:plan``.
   * - L5
     - Cache key and run record hash every input
     - Waits for the genetic algorithm: pending row ``project:genetic_algorithm``.
   * - B2
     - Every gm/ID stated with its corner, currents sized at the limiting corner
     - First sizing: each gm/ID with its corner (``doc/fc_ota_first_sizing.rst``). The plan's
       supply estimate against the op bench: pending row ``project:plan``.
   * - B3
     - Binding rows at the five process corners, extremes as stretch rows
     - The stretch rows at ss_hot and ff_cold in every ``signoff run``. The crossing report:
       pending row ``project:crossing_report``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - Case
     - What was found
     - Where it stands
   * - 1
     - No bench read the gain at the ends of the output range.
     - The case holds. ``benches/ac_swing.sp`` holds the output at 0.45 V and 0.75 V with a
       DC source in series with the loop inductor, and the project row ``dc_gain_swing``
       asks 54 dB there at the five corners. The first sizing gives 47.0 dB to 50.9 dB, so
       the row is pending (``fc_ota:spec:dc_gain_swing``). Judging candidates on the same
       bench is part of the genetic algorithm: pending row ``project:genetic_algorithm``.
   * - 2
     - LVS merges fingers, so a layout with the wrong finger count passes.
     - The case holds. ``siktafold fingers fc_ota``, which ``make size`` runs after the
       layout, reads each device's finger width and count back from the built GDS before
       any merging and compares them with the sizes file. In ``tests/test_04_fc_ota.py``,
       ``test_fingers_command_refuses_a_regrouped_cascode`` draws the NMOS cascodes in twice
       the fingers at half the width, the same total width, and the command must fail;
       ``test_readback_sees_other_finger_count`` does the same for the input pair.
   * - 3
     - The LEF waited for a sign-off table that needed the LEF, and a stale table could
       reach the datasheet.
     - Not built yet. The pending rows ``project:lef`` (the LEF from the layout alone, in a
       stage of its own) and ``project:datasheet`` (CI fails when the committed table and
       the fresh run differ beyond rounding) carry the rule.
