Verilog-A model of fc_ota
=========================

``views/fc_ota.va`` is a behavioural model of the extracted fc_ota at tt, for system
simulation where the transistor netlist is too slow. It has the block's pins in the block's
order and is fitted to the figures that the committed sign-off record gives for the extracted
layout at tt. ``siktafold veriloga fc_ota`` writes it to ``build/views/fc_ota.va``,
``siktafold update fc_ota`` copies it to ``views/``, and ``signoff run`` compares the two
files as a rebuilt pair.

Model
-----

The model is one transconductance stage with a second pole in front of it:

- The input difference passes through a first-order lag at fp2, the non-dominant pole.
- The lagged difference drives gm, and the current into ``out`` is clipped smoothly at
  +irise and -ifall. The clip is i = x / (1 + (x/I)^4)^(1/4) with x = gm v, so its slope at
  zero is exactly gm and the ac gain is gm rout.
- ``out`` sees rout to mid-supply and its own capacitance cout. With rout returned to
  mid-supply the follower has no offset at the 0.6 V common mode.
- iq flows from vdd to vss and does not change while the output slews, because the block is
  class A and slewing only steers its bias.
- ``ibias`` is a resistor rbias to vss, so the reference current sets it at 0.30 V.

.. list-table::
   :header-rows: 1

   * - Pin
     - Model
   * - vdd, vss
     - supply, drawing iq; rout returns to their mid-point
   * - inp, inn
     - input difference, no input current
   * - out
     - gm with the slew clip, rout, cout
   * - ibias
     - rbias to vss

Fit
---

The generator reads the rows ``dc_gain``, ``gbw``, ``phase_margin``, ``slew_rise``,
``slew_fall`` and ``supply_current`` at tt from ``doc/runs/signoff_fc_ota_values.csv``, all
of the extracted netlist, and the load and reference current from the specification. The
total capacitance C is the specification's 2 pF load plus cout.

- The DC gain gives A0 = 1165.4, and rout = A0 / gm.
- gm and fp2 are solved together so that the two-pole response, with its first pole at
  1 / (rout C), has unit gain at the GBW and the recorded phase margin there. The second
  pole takes what the first leaves of the phase (fp2 = GBW / tan(90 deg - PM) to within
  0.3 %), and gm makes up what fp2 costs in magnitude at the crossing
  (gm = 2 pi GBW C sqrt(1 + (GBW/fp2)^2) to the same order).
- Each slew current starts from the slew rate times C. The slew bench's 0.3 V step is only
  a few times the input's linear range, so the slope between 20 % and 80 % falls short of
  I/C. The generator therefore integrates the follower of the slew bench, as the model
  stands, in Python (scipy's Radau, 100 ps input edge) and solves each current so that the
  slope equals the recorded one.
- iq is the supply figure less the 10 uA reference, which the bench drives into ``ibias``
  from vdd.

Two constants were measured once, with ``benches/veriloga/output_admittance.sp`` run by
``benches.run_bench`` at tt on the extracted netlist of the sign-off run at b4b6869 that the
committed record comes from. The output was held at the common mode by a source with a unit
ac voltage and both inputs at the common mode. The output capacitance read 0.149 pF at
1 MHz and 0.159 pF at 100 MHz, and ``ibias`` sat at 0.305 V, so we use cout = 0.15 pF and
a bias voltage of 0.30 V. The same run_bench call on that netlist gives back the committed
tt figures of the ac, tran and op benches to their last printed digit. cout only changes how
a load other than 2 pF is shared out, since gm and both currents are fitted on C.

At tt the fit gives:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - First estimate
   * - gm
     - 1.7690 mS
     - 2 pi GBW C = 1.5661 mS
   * - rout
     - 658.77 kOhm
     -
   * - fp2
     - 220.71 MHz
     - GBW / tan(27.66 deg) = 221.2 MHz
   * - irise
     - 132.99 uA
     - 61.01 V/us x 2.15 pF = 131.18 uA
   * - ifall
     - 110.72 uA
     - 51.10 V/us x 2.15 pF = 109.86 uA
   * - iq
     - 549.16 uA
     -
   * - rbias
     - 30 kOhm
     -

Check
-----

``siktafold veriloga fc_ota --check`` (``make veriloga-check``) compiles ``views/fc_ota.va``
with openvaf into ``build/views/veriloga/`` and runs the project's unchanged ac, tran and op
decks on it at tt. A generated netlist holds the model as the subcircuit ``fc_ota`` and loads
the compiled library with ``pre_osdi`` in a control section, so the kit's models are not
needed by the model itself. Each figure is then compared with the extracted block's figure
at tt. The tolerances are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Tolerance
     - Reason
   * - DC gain
     - 0.1 dB
     - the fit sets gm rout exactly, and the bench reads the gain at 10 Hz
   * - GBW
     - 1 %
     - the bench interpolates the unity crossing between 40 points a decade
   * - Phase margin
     - 0.5 deg
     - the phase at that crossing carries the same interpolation
   * - Slew rise, slew fall
     - 2 %
     - the fit integrates the follower in Python and ngspice with its own steps
   * - Supply current
     - 0.1 %
     - the model draws a constant current, so only rounding is left

On the two-pole response of the tt fit before the crossing mend, a factor of 2 on gm or rout moves the gain by
6.02 dB, a factor of 2 or 1/2 on gm moves the GBW by +70 % or -46 %, and one on fp2 moves
the phase margin by +11.6 deg or -13.8 deg. The two slew rates lie 16 % apart, so a model
with its edges swapped misses both slew rows by eight times their tolerance or more.

The check on the committed model, run by ``siktafold veriloga fc_ota --check``, gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Extracted
     - Difference
   * - DC gain
     - 61.3291 dB
     - 61.3291 dB
     - 0.000 dB
   * - GBW
     - 115.965 MHz
     - 115.931 MHz
     - +0.03 %
   * - Phase margin
     - 62.341 deg
     - 62.344 deg
     - -0.003 deg
   * - Slew rise
     - 60.930 V/us
     - 61.013 V/us
     - -0.14 %
   * - Slew fall
     - 51.103 V/us
     - 51.099 V/us
     - +0.01 %
   * - Supply current
     - 559.155 uA
     - 559.155 uA
     - 0.00 %

The largest difference, slew rise, takes 7 % of its tolerance. With the planted fault
``tests/faults/veriloga_swapped_slew.patch``, which trades irise and ifall between the
edges, each slew rate moves by the 16 % between the two edges, and the check fails on both
slew rows alone (``test_swapped_slew_edges_fail_the_comparison``). On the fit before the
crossing mend it read 52.10 V/us rising (-16.1 %) and 61.97 V/us falling (+19.0 %).

Tests
-----

``tests/test_22_veriloga.py`` runs under ``make test``:

- a missing values table, one without tt rows, and tables with a row missing, a row given
  twice, a value that is not a number, a wrong unit, a schematic row, a short row or another
  separator each fail, and the command writes nothing
- the fit against the hand figures above at 60 dB, 100 MHz and 60 deg, the two-pole response
  of the tt fit against its GBW and margin, and the integrated slopes against the record
- a follower with a 1 S transconductance slews at irise/C and ifall/C, with the larger
  current on either edge
- each tolerance just inside and just past in both directions, a factor of 2 and of 1/2 on
  every figure, swapped slew figures, and the worst row picked in both orders
- the committed model equals the rebuild, and compiled and run in ngspice it meets every
  tolerance, with no offset and ``ibias`` at 0.30 V
- the admittance deck on the compiled model reads back cout and the bias voltage
- the committed model with the swapped-slew patch fails on both slew rows and on no other
- a missing openvaf, a model that does not compile and a missing model file fail

Limits of the model
-------------------

- Everything is fitted at tt, 27 C and 1.2 V. The model has no corners, no temperature and
  no supply dependence beyond rout's return to mid-supply.
- The currents do not follow the reference. ``ibias`` only takes the reference current.
- The output is not held within the supplies or the output range, and the model has no
  noise, no offset and no booster doublet, so it does not show the settling tail.
- The slew currents are fitted to the bench's 0.3 V step with a 100 ps edge. A larger step
  slews closer to I/C on the model, and the block may not do the same.
- cout and the bias voltage were measured once on the netlist above. The generator does
  not measure them again when the layout changes.
