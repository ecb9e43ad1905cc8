Design review
=============

The design was read by three reviewers, each looking for one kind of failure:
ordinary operation, limits and mode changes, and budgets. The table lists each
finding with the case that fails, the fix that the design now holds and the
test or run that covers it. Where that test belongs to a part of Mufar that is
not written yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 8 26 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The SERF carry mux loses two thresholds.
     - (A, B, CI) goes from (1, 0, 0) to (1, 1, 0). The XNOR node reaches only
       0.80 V at tt and 27 C, so CO settles at 0.35 to 0.42 V where 1 is
       expected. That is below the degraded low of the sum (about 0.75 V at ss
       and -40 C), and the restored CO of ``mufar_fa10_1`` reads 0.
     - high
     - Every pass-transistor adder is simulated at schematic level at ss,
       -40 C and 125 C before it is drawn. ``mufar_faserf_1`` keeps the
       published circuit, and its logic, arcs and swing rows stay open with
       the measured levels as the reason. ``mufar_fa10_1`` adds the
       restoration it needs, and each departure from the published circuit is
       recorded.
     - The schematic-level level check of each pass-transistor adder at ss,
       -40 C and 125 C, and the signoff logic items of ``mufar_fa10_1`` and
       ``mufar_faserf_1``. Both are part of the pass-transistor adder cells
       and are not written yet.
   * - 2
     - The energy figure left out the charge that enters through the inputs.
     - ``mufar_faserf_1`` with A = 1, B = 0 and CI rising. CO and S are
       charged from the drivers, so the cell's own VDD shows only leakage,
       while the Liberty rule subtracted a load CV\ :sup:`2` of up to 432 fJ
       that the supply never delivered.
     - high
     - The energy is that of the cell's own VDD plus the energy into each
       input pin, taken through a 0 V source. Liberty internal energy
       subtracts the load CV\ :sup:`2` only where the cell's own supply
       charges the load.
     - The hand calculation for a transmission-gate arc into a known
       capacitor (the data driver delivers CV\ :sup:`2`, internal energy near
       0), and the signoff arcs energy items. Both are part of the benches and
       the characteriser and are not written yet.
   * - 3
     - OpenROAD sees the adders as equivalent and repairs timing by swapping
       them.
     - A negative slack on the carry chain at the slow corner.
       ``repair_timing`` with sizing and swapping replaces
       ``mufar_faserf_1`` by ``mufar_fa28_1``, which ``report_equiv_cells``
       lists as equivalent. ``remove_buffers`` in
       global placement deletes the routing buffers.
     - high
     - ``set_dont_touch`` is set on every Mufar instance before floorplan.
       Before ``signoff run``, the routed database is checked for every Mufar
       master and for the instance counts of the netlist.
     - The routed-database check of every Mufar master, with its test on a
       fixture that lacks one master, and the signoff routed item. Both are
       part of the routed block and are not written yet.
   * - 4
     - The routing mux has contention states and too many side states.
     - S0 = S1 = 1 with D0 = 1 and D1 = 0 leaves Z at 24 to 30 % of VDD with
       65 uA through the gates. Walking every side state gives 2,048 edges for
       ``mufar_rmux4_1`` and about a million for ``mufar_rmux8_1``.
     - high
     - Liberty declares as legal at most one select high. The Dk to Z arcs
       hold when Sk is high and the other selects are low, and the enable and
       disable arcs hold the other selects low. The Verilog model drives x
       when two selects are high. The characteriser walks legal states only.
     - ``tests/test_verilog.py::test_rmux4_two_selects_drive_x`` and
       ``test_rmux4_no_select_drives_z``, which run Icarus Verilog on
       ``cells/mufar_rmux4_1.v``. The signoff logic and arcs items of
       ``mufar_rmux4_1`` and the characteriser test that rejects an illegal
       side state belong to the characteriser and are not written yet.
   * - 5
     - Characterisation did not fit the CI budget.
     - The central six cells at 7 x 7 points and two corners took 33 min
       against 15 (10 min for the adders, 14 min for the latch constraints by
       12-step bisection, 8 min for ``mufar_rmux4_1``). A coarse time step
       puts an 18.6 ps slew 5 ps off.
     - high
     - The maximum time step is scaled to the input slew of each grid point.
       Side states are swept at the four corner points of the grid, and the
       other points run only in the slowest side state found there. Latch constraints use the kit's
       4 x 4 grid and a bracketing search of at most 8 trials, batched in one
       ngspice process.
     - The step times in :doc:`ci`, which cover layout, views and the signoff
       run. Characterisation is not in CI yet. The test that compares one
       slew at a fine and at the scaled step belongs to the characteriser and
       is not written yet.
   * - 6
     - A fixed 4 ns step measured the step, not the cell.
     - A minimum-width NMOS pass node at ss and -40 C is at 0.54 V after 4 ns
       and 0.73 V after 10 us. The restored output is still at 83 % of VDD
       after 4 ns where 0 is expected.
     - high
     - The swing is taken from the DC operating point of each input state,
       with the bench's drivers and loads. The transient gives only delays and
       energies, and it counts the steps that have not settled.
     - The bench test on a creeping pass node, which must report its DC level
       and an unsettled step. It is part of the benches and is not written
       yet.
   * - 7
     - The lifted temperature limit could not flip one corner alone.
     - The high level of a restored output lies between 99.9998 and
       100.0000 % over all six corner and temperature points. That spread of
       microvolts is below the solver's tolerance.
     - high
     - A locked carry-delay row (at most 200 ps) is used instead. The fault
       lowers its limit to halfway between the worst and the second-worst
       point of a fresh measurement, and a fault with its own command asserts
       that exactly one point fails.
     - The ``lifted_temperature_limit`` fault and its own-command twin. Both
       are part of the ``fa28`` bench and are not written yet, so
       ``brief:fault:lifted_temperature_limit`` stays on ``signoff/pending``.
   * - 8
     - The sizing loop could not cross the single-finger limit.
     - A critical-path NMOS widened from 0.85 to 0.90 um passes the row's
       single-finger width. The schematic could only have its ``w=`` fields
       edited, so no second finger could be added.
     - medium
     - Each device keeps one schematic line with its total width. The
       compiler folds a wide device into fingers of equal width, and LVS
       merges them.
     - ``tests/test_layout.py::test_fold_just_past_limit`` and
       ``tests/test_layout.py::test_fold_at_limit``, and signoff ``lvs`` of
       ``mufar_rmux4_1``, whose transmission-gate devices are drawn as two
       fingers each.
   * - 9
     - The CI budget left out the study and underestimated the fixed-point
       check.
     - ``make test`` as first written included the study, which is 40 bench
       runs and a second OpenROAD flow run (7 to 17 min). The fixed-point
       check needs about 20 bench runs of 11 to 60 s each.
     - medium
     - The study and the block baseline left ``make test``. The fixed-point
       check is budgeted at 5 min and moves to ``make study`` if the total is
       exceeded.
     - The step times in :doc:`ci`, measured with the first two cells.

Cases from a second review
--------------------------

A second review of the plan brought three cases. Each was tried with the
shortest simulation that shows it: ngspice 45 on the decks in
``tests/cases/review``, run by ``make review`` on 2026-12-22 with the kit's
models. The figures below are from that run. The benches that the cases concern are not
built yet, so each fix is written into :doc:`benches`, and each case stands on
``signoff/pending`` under the rows of the part that is not built.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 8 22 22

   * - No.
     - Finding
     - Failing case and run
     - Severity
     - Fix
     - Covered by
   * - R1
     - The swing figures read DC levels that a degraded output does not
       reach within a step.
     - A 0.30 um NMOS pass device drives a restoring inverter at ss, 1.08 V
       and -40 C (``pass_node.cir``). The pass node's DC level is 0.833 V,
       but 5 ns after the input rises it is at 0.548 V, and the inverter's
       output is still at 0.598 V where its DC level is 0 V. A DC-only low_pct
       would pass that inverter at 100 %.
     - high
     - high_pct and low_pct take the worse of the DC level and the level at
       the end of each transition step.
     - The fa28 to ccsel swing benches, not written yet (the
       ``mufar:spec:*_high*`` and ``*_low*`` rows, ``no bench yet``).
   * - R2
     - carry_ps can pass when a carry edge never crosses 50 %.
     - A 0.30 um PMOS pass device passes a falling CI at ss, 1.08 V and
       -40 C (``pmos_fall.cir``), as the SERF carry does. 5 ns after the fall
       the node is at 0.541 V and has not crossed 0.54 V, so that arc has no
       delay and the worst of the remaining arcs would stand for carry_ps.
     - high
     - A missing expected CI to CO edge prints carry_ps as a failing value,
       with the uncrossed count and the other figures.
     - The carry benches, not written yet (the ``mufar:spec:*_carry*``
       rows, ``no bench yet``).
   * - R3
     - Energy taken at the input pins is handed back on the falling edge.
     - A ``sg13g2_buf_1`` drives a 5 fF pin at tt, 1.2 V and 27 C
       (``pin_energy.cir``). Over the rise the pin integral is +3.600 fJ,
       which equals C V\ :sup:`2` / 2 (5 fF x 1.44 V\ :sup:`2` / 2), but
       over the rise and the fall it is -0.0006 fJ. The driver's supply gives
       18.53 fJ loaded and 10.62 fJ unloaded over the same walk, 7.91 fJ more
       for the pin, near C V\ :sup:`2` = 7.2 fJ.
     - high
     - The energy figure takes the input drivers' supply energy less that of
       the same drivers unloaded, instead of the pin integral.
     - The energy items of the benches and the characteriser and the sizing
       loop's power, not written yet (the ``mufar:arcs:*`` rows and
       ``brief:study:sizing_loop``).
