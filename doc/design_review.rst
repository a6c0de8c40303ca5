Design review table
===================

Each finding of the design review of the sizing flow is listed with the case that failed,
the fix carried and what covers it in this repository: a test, a sign-off item, a run, or the
pending row of the part that is not built yet. The findings are described in the design
review of the plan. Rows of ``signoff/pending`` are named by their key.

Findings of the first round
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 24 24 44

   * - Finding
     - Failing case
     - Fix carried
     - Covered by
   * - O1
     - SR = min(ID5, Isource)/CL starves the folding node, 12 V/us at ss_hot
     - SR = min(ID5, 2 Isource - ID5)/CL, every source at 1.2 ID5 or more
     - The plan sizes every source at ``current.source_ratio`` times ID5 or more and checks
       the ratio at the five corners (check ``source_ratio``). The genetic algorithm holds
       every candidate's source at 1.2 ID5 or more by finger count, a constraint
       (``test_constraint_limits`` in ``tests/test_09_ga.py``). ``siktafold.plan.slew_current``
       and ``test_slew_current_with_source_below_and_above_the_tail`` in
       ``tests/test_08_plan.py``. The tran bench at every corner and over 40 mismatch samples
       in every ``signoff run`` (rows slew_rise, slew_fall and their mismatch rows).
   * - O2
     - Carrying the bias over froze every branch current
     - Bias devices keep their planned sizes in the genetic algorithm
     - The decoder leaves every bias device at its planned size. In
       ``tests/test_09_ga.py``, ``test_tail_current_follows_tail_vector`` decodes two
       chromosomes that differ only in the tail vector and reads the simulated tail currents
       in the decoded ratio. ``signoff run`` judges only the committed sizes, so a fault in
       ``siktafold.ga`` that leaves those sizes alone passes it; the tests of
       ``tests/test_09_ga.py`` stand for the decoder, the cost, the loop and its record
       (``test_feasible_count_of_each_generation`` for the count of feasible candidates).
   * - O3
     - The rebuilt check could not fail
     - Stages write under ``build/``, committed copies change only through ``siktafold update``
     - ``siktafold netlist`` writes ``build/cells/fc_ota.spice`` and ``siktafold update``
       copies it (``tests/test_02_netlist.py``); the ``[[rebuilt]]`` pair of
       ``cells/fc_ota.spice`` in every ``signoff run``. ``siktafold decode`` writes
       ``build/fc_ota/sizes.toml``. The decoder's fixed vectors are
       ``test_decoder_fixed_vectors`` in ``tests/test_09_ga.py``, and
       ``tests/faults/decoder_sign.patch`` plants the inverted sign bit. In every
       ``signoff run`` the fault decoder_sign fails ``rebuilt`` on the committed sizes, whose
       chromosome has non-zero fractions in four groups, and decoder_sign_cases fails the
       decoder's own test (``make decoder-test``). The equation plan's figures reach
       ``signoff run`` only through the sizes, so a fault in an estimate passes it. The
       plan's figures are held by ``tests/test_08_plan.py``: gain, GBW, supply, phase margin
       and unity crossing against the benches, ``open_loop`` against two hand
       calculations, every check just past and just inside, and the table-edge notes.
   * - O4
     - Equation 6 left out the input device and read 3 dB to 4 dB high
     - Corrected equation 6 with the input device at the folding node
     - The plan's gain estimate uses it, with table values of gm, gmb and gds at each
       device's own VDS. ``test_gain_estimate_against_the_ac_bench`` in
       ``tests/test_08_plan.py`` holds it within 1.5 dB of the ac bench at tt and ss.
   * - O5
     - Cascode bias at the group's density left no headroom (mirror VDS 16 mV)
     - Cascode bias diodes at reduced W/L, sized for vdss plus 50 mV under each cascode
     - The plan sizes the two cascode diodes at ``bias.pcascode_diode_ratio`` and
       ``bias.ncascode_diode_ratio`` of the cascodes' W/L per microampere, and its headroom
       check reads every stack device at both ends of the output range at the five corners
       (``test_headroom_check_just_past_and_just_inside``). ``siktafold.headroom`` and
       ``tests/test_06_headroom.py`` check the committed schematic at the five process
       corners. ``signoff run`` does not call ``siktafold.headroom``, so a fault there
       passes it and ``tests/test_06_headroom.py`` alone holds it. The equation-only design
       fails the plan's check: pending row ``project:plan:headroom``. At the crossings,
       ``siktafold crossings fc_ota`` names every device out of saturation on the extracted
       block (``doc/crossings_fc_ota.rst``, ``tests/test_24_crossings.py``).
   * - O6
     - Characterisation at the wrong finger width gave a 30 % current error
     - Each group has a finger width, kept between 0.3 um and 10 um
     - ``tests/test_01_sizes.py`` (both width bounds, the 10 nm grid). The characterisation
       sweeps every finger width of the sizes file, and
       ``test_current_density_follows_finger_width_as_the_model_does`` in
       ``tests/test_07_characterise.py`` compares the tables' current density at 2 um and
       10 um fingers with two operating-point runs of the same 40 um drawn both ways.
       ``test_decoder_finger_width_bounds`` in ``tests/test_09_ga.py`` decodes at both
       bounds. The tail and source groups deviate by finger count instead, so that each
       stays at the finger width of its reference (``siktafold.ga.encoding``).
   * - L2
     - A failure inside the genetic algorithm could pass (an empty figure from a failed meas)
     - A failed measure, an error exit or a missing or non-finite figure voids a run
     - ``siktafold.spice.parse`` and ``tests/test_05_benches.py`` (a garbled deck, ngspice
       absent, a deck with no unity-gain crossing). In ``tests/test_09_ga.py`` the same three
       cases fail a candidate, a failed planned chromosome or generation stops the run
       (``test_planned_chromosome_failing_stops_run``, ``test_failed_generation_stops_run``)
       and decode refuses an infeasible best. These paths live in ``siktafold.ga`` and
       ``siktafold.spice``, which ``signoff run`` never calls, so only these tests hold them.
   * - L3
     - The slew benches ran outside the checked headroom
     - Headroom over the whole output range, extremes as stretch rows, crossings run
     - The project rows ``dc_gain_swing`` at 0.45 V and 0.75 V output, the stretch rows at
       ss_hot and ff_cold in every ``signoff run``. The plan's headroom check at 0.45 V and
       0.75 V, and the genetic algorithm's swing term, the least ac_swing gain at both ends.
       The crossing report runs op, ac, tran and settle at every crossing
       (``doc/crossings_fc_ota.rst``, record ``doc/runs/crossings_fc_ota.txt``).
   * - L4
     - Square-law K blew up at the chosen bias
     - K from the operating point, non-finite table values refused
     - ``siktafold.tables`` gives K as gm^2/(2 ID W/L) and the overdrive form only as a
       diagnostic. In ``tests/test_07_characterise.py``,
       ``test_negative_overdrive_gives_a_finite_k`` reads a point with VGS below vth, and
       ``test_nan_in_a_table_fails`` a table with one NaN. The full sweep shows the failing
       case: at ss, 125 C, L = 0.5 um and gm/ID 17 the overdrive is -7 mV. The plan reads
       gm/ID and ID/W directly and uses no K.
   * - L5
     - Stale figures came from the cache and from a resumed run
     - Cache key and run record hash every input
     - The cache key hashes the netlist, the deck, the corner with its seed and parameters,
       the model files and the ngspice version. In ``tests/test_09_ga.py``:
       ``test_cache_keeps_mismatch_seeds_apart_and_misses_an_edited_bench``,
       ``test_killed_run_resumes_to_unbroken_record`` and
       ``test_resume_refuses_other_hashes``.
   * - B2
     - The current budget depended on where gm/ID was read
     - Every gm/ID stated with its corner, currents sized at the limiting corner
     - Every gm/ID of the design file names its corner. The plan's supply estimate is held
       within 10 % of the op bench at tt and ff by
       ``test_supply_estimate_against_the_op_bench`` in ``tests/test_08_plan.py``.
   * - B3
     - Gain, phase margin and supply did not close at the extremes
     - Binding rows at the five process corners, extremes as stretch rows
     - The stretch rows at ss_hot and ff_cold in every ``signoff run``. The plan prints its
       estimates there, and ``test_extreme_estimates_beside_the_ac_bench`` prints them beside
       the ac bench. The crossing report (``doc/crossings_fc_ota.rst``) lists the misses
       at 1.08 V and 125 C, and the pending row ``project:crossings:misses`` keeps them.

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
       asks 54 dB there at the five corners. The first sizing gave 47.0 dB to 50.9 dB, and
       the boosted sizing of 8394ec0 47.75 dB to 48.51 dB at 0.75 V after extraction. Since
       the PMOS stack runs near weak inversion the row is met after extraction (see
       "Layout closure" below). The genetic algorithm judges each candidate's least
       ac_swing gain at both ends as a cost term and as a constraint, and the plan checks
       the headroom of every stack device at both ends.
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
     - The case holds. ``siktafold lef fc_ota`` writes the LEF from the built GDS alone, a
       stage of its own that reads no sign-off table (``tests/test_21_symbol_lef.py`` runs
       it in a project with no sizes and no schematic), and ``signoff run`` checks it
       through ``lef`` in ``[library]``. The datasheet is generated from a committed summary
       of a sign-off run, and ``siktafold datasheet fc_ota --check``, which ``make signoff``
       runs after ``signoff run``, fails where a figure differs from the fresh run beyond its
       printed rounding (``test_check_just_inside_and_just_past_the_rounding`` in
       ``tests/test_23_datasheet.py``).

Findings of the review of gain boosting
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 24 24 44

   * - Finding
     - Failing case
     - Fix carried
     - Covered by
   * - G1
     - A 5-transistor PMOS-input booster cannot reach the NMOS cascode gate
     - Each NMOS cascode has a PMOS-input folded-cascode booster whose output sits on its
       PMOS load side; the plan checks the booster's output range
     - The plan's check ``booster_range`` at the five corners, at both ends of the output
       range, with MNC at its quiescent current and at the source current (at least
       1.2 ID5). ``test_booster_range_check_just_inside_and_just_past`` and
       ``test_booster_gate_and_vref_against_the_op_bench`` in ``tests/test_08_plan.py``.
       The booster's DC gain at the five corners on the booster bench:
       ``test_booster_gain_at_every_corner_on_the_booster_bench`` (equation-only design) and the
       rows ``booster_gain_1`` and ``booster_gain_2`` (at least 20) in every
       ``signoff run``. The headroom check covers the booster's tail, input, sink, cascode
       and load devices.
   * - G2
     - The supply estimate and the bias cap left the boosters out
     - The boosters and the replica have their own line of the supply estimate; bias plus
       boosters are capped at ``booster.bias_cap_ua``
     - The plan's check ``bias_supply``. ``test_booster_currents_against_the_op_bench`` at
       tt and ff compares the booster tail, sink and branch currents within 1.5 uA and the
       supply within 6 uA.
   * - G3
     - The tables did not reach the booster's operating point
     - The source-bulk sweep reaches 0.6 V for sg13_lv_pmos and 0.45 V for sg13_lv_nmos, and
       VDS starts at 0.05 V
     - The lookups against operating-point runs at the boosters' source-bulk voltages and at
       VDS = 0.05 V in ``tests/test_07_characterise.py``, and the plan's table-edge notes
       in ``tests/test_08_plan.py``.
   * - G4
     - No bench read the booster's speed
     - The settle bench prints the time to 0.1 % of the follower's step; the genetic
       algorithm holds it as a constraint and sign-off prints it as a stretch row
     - ``benches/settle.sp``, the stretch rows ``settling_rise`` and ``settling_fall``, the
       constraint ``settle_ns`` (``test_constraint_limits`` and
       ``test_slowest_settling_over_edges_and_corners`` in ``tests/test_09_ga.py``), and
       ``test_settling_of_doublet_against_hand_calculation`` in ``tests/test_05_benches.py``,
       a stand-in with a known doublet against its hand calculation.

The booster's unity-gain frequency and its share of the offset are compared with a second
simulation in ``test_booster_gain_and_unity_against_the_opened_booster`` and
``test_booster_offset_reaches_the_input_through_the_mirror``. The phase margin that the
genetic algorithm reads with the fitted wiring capacitance is compared with the extracted
layout at ff by ``make parasitic-check`` (record ``doc/runs/parasitic_check_fc_ota.toml``).

Findings of the review of the later blocks
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 24 24 44

   * - Finding
     - Failing case
     - Fix carried
     - Covered by
   * - M1
     - The Miller second pole left out the driver's gate capacitance
     - RZ places the zero on p2, phase margin from the small-signal model with RZ
     - Not built yet, pending row ``project:miller_ota``.
   * - M2
     - Under RZ = 1/gm6 the Miller gain could not reach 54 dB with margin
     - The compensation of M1, and the search ranges over driver length and Cc
     - Not built yet, pending row ``project:miller_ota``.
   * - M3
     - Thick-oxide tables over the whole supply would outgrow the sweep and CI
     - Thick-oxide axes follow the 3.3 V plan's bias, CI's log gives each stage's time
     - Not built yet, pending row ``project:fc_ota_3v3``.
   * - M4
     - At the follower's 0.45 V end the NMOS pair's tail falls under its saturation voltage
     - The plan takes the tail at the low end of the step for headroom and slew
     - The plan solves the circuit with the inputs at vlow for the low end of its headroom
       check and for its slew estimate (``tail_low_v``, ``tail_low_ua``).
       ``test_tail_at_the_low_end_of_the_step_against_an_op_run_at_ss`` in
       ``tests/test_08_plan.py`` holds the tail voltage within 20 mV and its current within
       5 % of an op run of the planned schematic at ss with the input at vlow (0.170 V
       against 0.169 V), and ``test_headroom_of_the_tail_is_judged_at_the_low_end_of_the_step``
       the drop of the tail node there. MTAIL is 34 mV short of its headroom at ss and
       15 mV at sf, which the pending row ``project:plan:headroom`` carries. The plan has no
       settling estimate, so the settle bench alone reads what the tail's triode costs.
   * - M5
     - Passive genes moved by the square and were not clamped
     - The capacitor's vector deviates its area, every passive is clamped
     - Not built yet, pending row ``project:miller_ota``.
   * - M6
     - The Miller was not judged at its own limiting corners
     - Judging corners come from the limits file, ff_passives and ss_passives among them
     - Not built yet, pending row ``project:miller_ota``.

Layout closure
--------------

The layout of fc_ota was redrawn for low parasitics and matching, and the design choices of
the PMOS stack were changed for the gain at the ends of the output range. Each item and
what covers it:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Covered by
   * - Shared actives
     - The input pair, the sources, the mirror and every matched booster pair are drawn in
       actives that several fingers share. ``test_pair_rows_are_one_active_each_and_share_every_folding_strip``,
       ``test_orient_shares_as_many_strips_as_a_full_search`` (against a full search of
       every direction of every finger), ``test_orient_looks_past_a_greedy_first_choice``
       and ``test_merge_keeps_dummies_and_other_sizes_apart`` in
       ``tests/test_13_floorplan.py``. The NMOS cascodes were already multi-finger devices
       in one active each.
   * - Folding nodes and mirror gate
     - ``test_folding_columns_either_side_of_the_shield``,
       ``test_folding_tracks_stop_at_their_last_strip``,
       ``test_partners_take_mirrored_columns`` and ``test_gate_stubs_that_cross_are_refused``.
       The extracted capacitance of every net at the previous sizes on the present layout is
       in ``doc/runs/signoff_fc_ota_previous_sizes.md``.
   * - Matching
     - ``test_centroid_pattern_holds_each_device_and_centres_even_counts``,
       ``test_quad_swaps_its_blocks_on_odd_rows``,
       ``test_rows_with_matched_devices_end_in_dummies``,
       ``test_booster_pairs_drawn_alike``, and in ``tests/test_04_fc_ota.py``
       ``test_input_pair_common_centroid`` and ``test_boosters_are_mirror_images`` on the
       drawn GDS. The offset sigma row over 40 samples at the five corners in every
       ``signoff run``.
   * - Wires and vias
     - ``tests/test_12_density.py`` for the limits of "SG13G2 Process Specification",
       section 2.15, and the branch currents of ``siktafold currents``, whose sum over the
       devices fed from vdd is held to the op bench's supply current within 2 %.
       ``test_wires_widen_and_vias_multiply_with_the_current``,
       ``test_a_column_past_its_current_is_refused``,
       ``test_a_ring_past_its_current_is_refused`` and
       ``test_the_wire_record_lists_every_row``. The limits are the kit's 105 C figures,
       which the kit does not derate to 125 C, so they are used unchanged there.
   * - Floorplan
     - The stretch row ``area`` in every ``signoff run``. The latch-up rules LU.a and LU.b
       are judged by the kit's DRC deck inside ``signoff run``, and the generator splits a
       ring that would break them (``test_rows_split_into_openings_within_the_latch_up_distance``).
   * - Wiring fit
     - ``make parasitic-fit`` on the present layout, and ``make parasitic-check`` against
       the extracted layout at ff (record ``doc/runs/parasitic_check_fc_ota.toml``, read by
       ``tests/test_11_parasitics.py``).
   * - Gain at the ends of the output range
     - The three attempts of ``doc/runs/gain_swing_attempts.md``. The second, a lower
       current density in the PMOS stack with its diode ratio re-balanced, meets the row,
       and the genetic algorithm holds it as a constraint (``swing_gain_db``,
       ``test_constraint_limits``). The third attempt, a booster on the PMOS cascodes, was
       not run because the second met the row.

Sizing from the specification
-----------------------------

The tool was changed so that a specification and its limits are all that a user writes.
Each item and what covers it:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Covered by
   * - The specification as the one input
     - ``siktafold.specification`` reads ``signoff/NAME.specification.toml`` and the limits
       file it names, and refuses a missing field, a supply that differs from the binding
       corners, a common mode outside the output range and a row it can't size for
       (``test_bad_specification_is_named``, ``test_a_row_the_tool_cannot_size_for_is_named``
       and ``test_missing_or_garbled_specification_fails_and_writes_nothing`` in
       ``tests/test_15_search.py``). The decks read the load, reference current, common
       mode and output range as parameters (``tests/test_14_conditions.py``, where the ac
       deck at 2 pF and 4 pF gives GBW in their inverse ratio within 10 %).
   * - Currents from the targets
     - The plan takes the tail from the larger of the GBW and the slew rate on the load, and
       the sources from the tail (O1). ``test_tail_takes_the_larger_of_the_gbw_and_the_slew_rate``.
   * - Margins derived from measured losses
     - ``designs/margins.toml``, written by ``siktafold margins fc_ota`` from the committed
       records of the schematic and of the signoff run, and compared with its rebuild in
       every ``signoff run`` (``[[rebuilt]]``). ``tests/test_16_margins.py`` holds the
       extraction's phase margin loss and the mismatch spread of the falling slew rate
       against a hand calculation from the two records.
   * - The designer's choices searched
     - ``siktafold search`` over each group's length, finger width and gm/ID, the source
       ratio, the bias ratios and the booster ratios, by the plan's estimator with the
       margins. ``tests/test_15_search.py`` holds each level just inside and just past, the
       picks with unequal values in both orders, and a specification past reach that the
       search reports with its binding limit. The records are in ``runs/sizing/``.
   * - The genetic algorithm's constraints
     - Every binding row of the specification with the margins for extraction, and for
       mismatch at tt on the rows over samples (``test_constraints_are_the_limits_with_the_margins``,
       ``test_typical_constraint_holds_at_tt_alone`` in ``tests/test_09_ga.py``).
   * - Two specifications of our own and fc_ota
     - ``tests/cases/sizing/heavy_load`` and ``light_load``, sized end to end by
       ``siktafold size``; the figures are in ``doc/sizing_from_specification.rst``.
   * - Choice of topology
     - ``test_choice_of_topology_by_least_supply_in_both_orders``; every run searches both
       topologies.

Repairs after the review of the signed-off fc_ota
--------------------------------------------------

The signed-off fc_ota was read again as a circuit designer and a new user would. Each repair
and what covers it:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Covered by
   * - Supply current over mismatch
     - The plan sizes MB1 and every device it sets (MB2, MB4, MTAIL and the booster sinks) at
       the least length and width scale on a grid of 0.25 that holds the bias mirrors' share
       of the supply sigma to 1.6 %, each device adding the supply current it sets times its
       gm/ID times its threshold sigma from the kit's mismatch library
       (``siktafold.plan.supply_sigma``). ``test_supply_sigma_against_hand_calculation``,
       ``test_larger_reference_takes_the_smaller_share`` in both orders,
       ``test_bias_scale_just_past_and_just_inside``,
       ``test_supply_sigma_check_fails_when_no_scale_reaches_it`` and
       ``test_supply_sigma_estimate_against_40_samples`` (the estimate within a third of the
       sigma of 40 op runs of the planned schematic) in ``tests/test_08_plan.py``. MB1 is
       drawn at the centroid of MTAIL with MB2 and MB4 beside it, and MB3 and MB6 are
       interleaved between the two blocks of the sources' first row. The row
       ``supply_current_mismatch`` in every ``signoff run``.
   * - Tail at the low end of the step
     - M4 above.
   * - ``siktafold parasitics``
     - ``test_fit_loads_the_committed_settings_before_it_draws`` in
       ``tests/test_11_parasitics.py``.
   * - ``siktafold size`` in the folder of another specification
     - ``test_size_refuses_the_run_folder_of_another_specification`` and the tests beside it
       in ``tests/test_15_search.py``, each comparing every file byte for byte.
   * - Mutants that survived
     - ``test_infeasible_cost_is_1000_plus_relative_misses`` and
       ``test_committed_infeasible_costs_rejudge_to_the_same_cost`` fail under a doubled
       ``ga.cost.PENALTY``; ``test_search_descends_again_from_kicks_of_its_best_point`` and
       ``test_a_kick_moves_that_many_choices_to_other_values_of_their_grids`` under a
       ``search.kicked`` that returns its input;
       ``test_limits_are_the_process_specification_at_105_c``,
       ``test_the_wire_record_names_the_temperature_of_its_limits`` and
       ``test_built_wire_record_equals_the_committed_one`` under another
       ``layout.density.TEMPERATURE_C``.
   * - Tests that pinned nothing
     - ``test_a_problem_sizes_its_own_topology_to_its_specification`` replaces the test that
       ``search.Problem`` is a dataclass. At ff,
       ``test_phase_margin_and_unity_against_the_ac_bench_plain`` fails a sign error in the
       folding node's voltage by only 0.22 deg past its 4 deg tolerance in the review's run, because the plan
       already reads 3.1 deg over the ac bench there, so a slightly smaller error of the
       same kind would pass. Four of eight sign errors planted in ``plan.Circuit`` passed
       it (MIN1's VDS, MPC1's VDS and VSB, and the folding node's first guess, which
       changes nothing).
   * - One definition for each rule
     - ``test_the_optimiser_and_the_corner_table_hold_the_plan_limits`` and
       ``test_corner_table_titles_the_specification_output_levels`` in
       ``tests/test_16_margins.py``, and ``tests/test_18_review.py``, which finds every
       identifier cited in the code in this table with its failing case.
   * - Set-up on a fresh machine
     - ``make`` makes ``.venv`` from ``requirements.txt`` and ``requirements.lock`` on first
       use, and ``.ci/run`` goes through ``make check``.

Crossing report
---------------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Covered by
   * - The crossings run once outside CI
     - ``siktafold crossings fc_ota`` and its record ``doc/runs/crossings_fc_ota.txt``,
       reported in ``doc/crossings_fc_ota.rst``. ``tests/test_24_crossings.py`` holds a
       crossing just past each kind of limit as a miss, the worst over crossings and over
       fingers in both orders, the schematic device of each extracted finger, a missing
       netlist and garbled bench output, and the nominal crossing against the signoff
       record and the headroom check.
   * - The boosters at their rails at 1.08 V and 125 C
     - Mended by widening the NMOS cascodes and the booster loads
       (``doc/runs/crossing_mend_attempts.md``). The project rows ``booster_gain_hot_1`` and
       ``booster_gain_hot_2`` hold each booster's gain at 20 or more at ff, sf and fs at
       1.08 V and 125 C in every ``signoff run``.
   * - Conditions left out of the documents
     - The datasheet states 27 C and a low-impedance source at inp, and what heat, cold and
       a few kOhm there do. The crossing report and ``project:crossings:misses`` list the
       fast, cold misses.

A product team's own block
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Covered by
   * - Blocks apart from topologies
     - ``designs/NAME/block.toml`` and ``siktafold adopt``; ``tests/test_25_blocks.py``
       builds two blocks of one topology side by side and checks that neither writes or
       changes a file of the other.
   * - The block's sign-off configuration
     - ``siktafold configure NAME`` from ``src/siktafold/topologies/fc_ota_signoff.toml``.
       ``tests/test_25_blocks.py`` refuses a configuration edited since it was written,
       gives a block whose specification asks 57 dB that limit in its swing row, and holds
       the committed ``signoff/fc_ota.toml`` to its rebuild.
   * - Any sizing drawn
     - Stub lanes and folding to the target width in ``src/siktafold/layout/``.
       ``tests/test_25_any_sizing.py`` holds the committed layout's layers to their
       digests, five sizings to an aspect of 3 and a box of 6 times the gate area, and runs
       DRC and LVS on the sizing that ``siktafold size`` handed over for fc_ota's
       specification. References of tens of fingers still draw wide, a listed miss
       (``test_references_of_many_fingers_draw_within_the_bounds``).
   * - One command after sizing, and the block in CI
     - ``make signoff CELL=NAME``; ``make check`` runs the light load block after fc_ota,
       and its unmet rows stand in ``signoff/pending`` under its own name.
