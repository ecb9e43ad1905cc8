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
     - The signoff arcs energy items of both drawn cells, and
       ``test_energy_pass_gate_rise`` in
       ``tests/test_characterise_measure.py``, which checks the subtraction on
       set charges. The bench's energy into a known 20 fF input capacitor is
       checked against C V\ :sup:`2` for each rising edge by
       ``test_energy_of_known_capacitor`` in ``tests/test_bench_second.py``.
       The transmission-gate arc itself belongs to the transmission-gate
       adder, which is not drawn yet.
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
     - ``python -m mufar.masters`` in ``make block``, with
       ``tests/test_masters.py`` (a dump and an odb that lack one master, one
       with ``bit_2`` swapped to another adder kind), and the signoff routed
       item (:doc:`block`).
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
       ``mufar_rmux4_1`` (:doc:`characterisation`), and
       ``test_rmux_events_stay_legal`` and ``test_rmux_walk_stays_legal`` in
       ``tests/test_characterise_logic.py``, which check that the characteriser
       walks legal states only.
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
     - The step times in :doc:`ci`, characterisation included, and
       ``test_time_step_small_enough`` in ``tests/test_characterise_runs.py``,
       which compares one kit inverter point at the scaled step with a
       0.1 ps step.
   * - 6
     - A fixed 4 ns step measured the step, not the cell.
     - A minimum-width NMOS pass node at ss and -40 C is at 0.54 V after 4 ns
       and 0.73 V after 10 us. The restored output is still at 83 % of VDD
       after 4 ns where 0 is expected.
     - high
     - The swing is taken from the DC operating point of each input state,
       with the bench's drivers and loads. The transient gives only delays and
       energies, and it counts the steps that have not settled.
     - ``test_slow_pass_node_settles_above_leakage`` in
       ``tests/test_bench_second.py`` runs the bench on a made-up adder whose
       S passes through a minimum-width NMOS. Its DC level and step ends are
       taken (``test_worse_of_dc_and_step_end_high`` and ``_low`` in
       ``tests/test_bench_figures.py``), and its settling power is 210 times
       its leakage. Its step ends stay within 1 % of DC at tt and 27 C, so
       ``unsettled`` is 0 there.
   * - 7
     - The lifted temperature limit could not flip one corner alone.
     - The high level of a restored output lies between 99.9998 and
       100.0000 % over all six corner and temperature points. That spread of
       microvolts is below the solver's tolerance.
     - high
     - A row whose points lie far apart carries the fault. The first fix
       used the carry row, and finding 11 below moved it to the leakage row,
       whose points differ by factors of ten: the fault writes its limit 1 %
       below the worst point of a fresh DC-only measurement, and a fault with
       its own command asserts that exactly one point is over.
     - The ``lifted_temperature_limit`` fault, caught by
       ``spec:fa28_leak`` at tt and 125 C only, and
       ``lifted_temperature_limit_points``, whose command prints ``exactly
       one point over the fa28_leak limit`` (:doc:`benches`). The command's
       three outcomes and the lift are tested in
       ``tests/test_bench_figures.py``.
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
models. The figures below are from that run. The benches that the cases
concern were not built then, so each fix was first written into
:doc:`benches`. The benches now hold each fix, and the last column names the
test that covers it.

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
     - The ``fa28`` and ``rmux4`` benches take both (:doc:`benches`), with
       ``test_worse_of_dc_and_step_end_high`` and ``_low`` in
       ``tests/test_bench_figures.py``. The benches of the cells not drawn
       yet stay on ``signoff/pending``.
   * - R2
     - carry_ps can pass when a carry edge never crosses 50 %.
     - A 0.30 um PMOS pass device passes a falling CI at ss, 1.08 V and
       -40 C (``pmos_fall.cir``), as the SERF carry does. 5 ns after the fall
       the node is at 0.541 V and has not crossed 0.54 V, so that arc has no
       delay and the worst of the remaining arcs would stand for carry_ps.
     - high
     - A missing expected CI to CO edge prints carry_ps as a failing value,
       with the uncrossed count and the other figures.
     - ``carry_ps`` prints 1e6 and ``uncrossed`` counts the edge.
       ``test_carry_short_of_50_is_missed`` and
       ``test_carry_past_50_crosses`` in ``tests/test_bench_figures.py`` put
       a CO edge 1 mV either side of 50 %.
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
     - ``energy_fj`` of the benches (:doc:`benches`), checked on a known
       capacitor by ``test_energy_of_known_capacitor``. The sizing loop's
       power is not written yet (``scope:study:sizing_loop``).

Row template repair
-------------------

Routing the first two cells in a probe block of 24 adders, 12 muxes, 24 kit
latches and 12 kit buffers through the flow gave a clean placement, pin access
and detailed route, but the kit's DRC deck on the final GDS found two faults of
the row template that no cell or pair check shows (T1 and T2). The repair was
read by one more reviewer, who had only the requirements and the plan and
worked concrete cases through it. For the hop geometry and the power grid, that
review drew the cases by the plan's rules and ran the kit's KLayout deck
(tables metal1, metaln and via1) and OpenROAD's ``pdngen`` with the platform's
``pdn.tcl``. Its findings are T3 to T12.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The cells' own Via1 and Metal2 straps on the rails collide with the
       power grid's via stacks.
     - Four adders under a TopMetal1 stripe gave 12 V1.b errors in the routed
       GDS, while the router reported none, because the LEF shows only Metal2
       obstruction.
     - high
     - No Via1 or Metal2 of a cell within V1.b or M2.b of a rail. Rail nodes
       reach their rails on Metal1, and an outer track hops over a rail drop
       in Metal2 (:doc:`layout`).
     - ``make template`` on every drawn cell and ``tests/test_template.py``;
       the routed block's DRC, where each drawn cell lies under a TopMetal1
       stripe (:doc:`block`).
   * - T2
     - The cells' NWell started at 2.39 um, the kit's at 1.75 um.
     - Mufar and kit cells in flipped rows that share a VDD rail gave NBL.a
       and NBL.b errors from the buried layer that the deck derives from
       NWell.
     - high
     - The NWell starts at ``nwell.bottom``, read from ``sg13g2_inv_1`` in the
       kit's cell GDS.
     - ``make template``, ``tests/test_template.py`` and the GDS row tests in
       ``tests/test_rules.py``; the routed block's DRC (:doc:`block`). The
       review's model of the deck's NBL derivation showed no NBL error for
       the old NWell either, so only the routed block can show the fix.
   * - T3
     - The pins are laid out for a track grid that the flow does not make by
       default.
     - The platform's ``make_tracks.tcl`` puts Metal2 tracks every 0.42 um
       and Metal1 tracks every 0.48 um, the tech LEF's pitches swapped. With
       0.30 um upright pins at all seven offsets of a 0.42 um grid to the
       0.48 um sites, 9 of 14 accesses in a detailed-route pin access run were
       off track and 4 on a half track.
     - high
     - A block that uses Mufar cells makes its tracks from the tech LEF
       pitches (Metal2 every 0.48 um), as the row table states. The layout
       guide says so.
     - The routed block, whose ``MAKE_TRACKS`` script makes every layer's
       tracks from the tech LEF (:doc:`block`). Its detailed route and the
       signoff DRC of its GDS are clean.
   * - T4
     - Two hops that meet at one node could leave a Metal2 gap and a Metal1
       notch under the rules.
     - A rail drop 0.82 um left of node b and one 0.51 um right of it put the
       two vias 0.415 um apart, just over the 0.41 um merge distance of the
       plan. The Metal2 gap was 0.125 um against M2.b and the pads left a
       0.125 um notch, and the deck found one M2.b and two M1.b errors.
     - medium
     - Two such vias share the node when they are closer than 0.50 um (two
       Metal2 ends and M2.b).
     - ``test_hops_meeting_at_a_node`` in ``tests/test_layout.py``, with the
       left drop from 0.51 to 0.995 um in 5 nm steps. With the old distance 18
       of those cases fail.
   * - T5
     - The 0.405 um hop offset counts a rail node's wire but not its pad.
     - A rail device whose contact pad reached down to y = 0.55 um would come
       0.13 um from the hop's via pad (M1.b in the deck).
     - medium
     - None needed: a finger of 0.60 um or less has one contact row next to
       the channel, so a rail node's pad never comes below 0.85 um. A pad of
       another net within M1.b of a hop pad stops the build.
     - ``test_rail_pad_beside_a_hop_fails`` in ``tests/test_layout.py``.
   * - T6
     - The pin widths depended on the order in which the script names them.
     - Two pins on tracks 2 and 3 share 0.03 um of room beyond their first
       0.21 um, and the pin that grew first took it.
     - medium
     - All pins of a cell grow together, one step an edge a round, in name
       order. B of ``mufar_fa28_1`` is limited by the A and CI wires beside
       it, not by a pin, and reaches 0.28 um either way.
     - ``test_net_order_changes_nothing`` and
       ``test_pins_reach_their_stated_widths`` in ``tests/test_layout.py``.
   * - T7
     - A script could state any pin width.
     - A stated 0.21 um would pass the template check. B is stated at
       0.28 um, under the 0.29 um that a Via1 of either orientation needs.
     - medium
     - A stated width under one Via1 landing (0.21 um) stops the build. B
       stays at 0.28 um with its reason in the layout script, and lands a
       Via1 in one orientation only. A 0.29 um floor was not taken, because B
       cannot reach it without a new column plan.
     - ``test_stated_width_floor`` in ``tests/test_layout.py``. B is a listed
       miss, ``test_fa28_pins_full_width``, which fails on purpose and does
       not fail CI.
   * - T8
     - Pin growth kept M1.b only to other nets, but the deck's M1.b ignores
       nets.
     - A pin 0.20 um from Metal1 of its own net that grows by 0.045 um leaves
       a 0.155 um notch.
     - low
     - A pin also stops at Metal1 of its own net that does not join it. Other
       notches within one net are left to the deck.
     - ``test_pin_keeps_space_to_its_own_net`` in ``tests/test_layout.py``.
   * - T9
     - A hop's Metal2 blocks more router tracks than a Metal2 link on a
       track.
     - A hop over one rail drop is 1.10 um long and keeps the router off three
       or four Metal2 tracks near the rail, and ``mufar_fa28_1`` has two on
       each side.
     - low
     - Stated in :doc:`layout` and on the cell pages.
     - The routed block (:doc:`block`), whose route is clean with the hops in
       place. How many tracks they cost there was not measured.
   * - T10
     - The plan gave no distance from the cell's side edges.
     - Two cells abutted mirrored keep M2.b across the edge only if each hop
       stays M2.b / 2 from it.
     - low
     - The compiler stops a cell whose Metal1, Metal2 or Via1 (rails aside)
       comes within half the space rule of a side edge.
     - ``test_shape_near_a_side_edge_fails`` in ``tests/test_layout.py``, and
       the ``abutment`` check of ``signoff``.
   * - T11
     - The NWell check read only the lowest edge.
     - A notched NWell, or one that does not span the cell, would pass.
     - low
     - The template check also requires the merged NWell to be one rectangle
       across the cell. Its top (4.17 um) and side overhang (0.24 um) are
       computed from the rules, not read from the kit; the review found the
       same values in the kit's cells.
     - ``test_nwell_shape`` in ``tests/test_template.py``.
   * - T12
     - The plan left out the locked files, the 1.25 um fold and the cell
       pages.
     - 1.25 um needs three fingers of 0.41667 um, off the 5 nm grid.
     - medium
     - The locked files are copied again. The compiler refuses 1.25 um, and
       the sizing steps that no equal split puts on the grid are a listed
       miss. The cell pages give the new areas and pin shapes.
     - ``signoff lock``, ``test_fold_just_past_limit`` and the listed miss
       ``test_every_sizing_step_folds`` in ``tests/test_layout.py``.

Characteriser
-------------

The characteriser was read by one reviewer, who had only the requirements (the
Liberty issue and the Characterisation section of the architecture) and a
written plan, and who worked cases through it with ngspice on the extracted
netlists. The plan was written and handed over after the first draft of the
code, so the review came after that draft. Two changes came before the findings
from ``signoff``'s own runs: each sense of a non-unate arc keeps its own
slowest side state (the kit's ``sg13g2_xnor2_1`` showed 28 % between the two),
and the largest time step follows the fastest output edge to expect rather
than the input slew. The findings are C1 to C9.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The data pin of the routing mux carries more than its Liberty shows.
     - With S0 on, D0 takes 12.1 fF of charge over swing against 1.73 fF
       with every select off, and its driver also carries Z's load through
       the gate. ``sg13g2_buf_1`` into D0 and a 23.4 fF load on Z take
       0.240 ns in ngspice, while the sum of the two Liberty tables gives
       0.162 ns (33 % short, 45 % at 0.3 pF).
     - high
     - Each input's capacitance is now measured in the state of its own
       arc, so D0 is measured with S0 on. No NLDM table can show that the
       driver of D0 also drives Z's load, so the chain stays optimistic. It
       is open, and the block's timing must take it into account.
     - ``signoff`` arcs (capacitance within its range of states). The chain
       itself is not covered yet.
   * - C2
     - OpenSTA counts Z's own capacitance twice.
     - Z states 9.38 fF. OpenSTA adds it to the net's load and looks the
       D0 to Z delay up at 10.4 fF for a 1 fF load, 50.5 ps against 28.6 ps.
     - medium
     - Open. Indexing Z's tables by the whole net load, as the kit's
       ``sg13g2_ebufn_2`` does, was tried, but ``signoff`` simulates each
       index entry as the load outside the cell, and 62 of its arcs items
       failed by 5 to 35 %. The tables stay on the external load, and the
       user guide says that OpenSTA adds Z's 9.4 fF once more.
     - None yet.
   * - C3
     - The kept side state can be faster than another inside the grid.
     - For S falling from A in ``mufar_fa28_1``, A rising with B = 0 and
       CI = 1 is 6.9 % (tt) and 8.0 % (ss) slower in the 1 fF column than
       the state kept from the corner sums. At the corner points the plan
       also took the slowest state of that point, so one table held two
       states.
     - medium
     - Each sense keeps its own state (those two are of opposite sense, so
       both are now kept), and the corner points no longer use another
       state. Within one sense the states differ by at most 1.8 % in the
       reviewer's runs.
     - ``signoff`` arcs items, ``test_choose_keeps_slowest_of_each_sense``.
   * - C4
     - Internal energy follows the slowest event, not the mean one.
     - The kept S-rise event from A also makes CO fall and shares its
       13.7 fJ. Over all eight A events at tt the Liberty gives 86.1 fJ of
       internal energy against 58.3 fJ measured (+48 %).
     - medium
     - Open. The fix is an internal power group for each side state with
       its ``when``, and a default group that is their mean.
     - ``signoff`` arcs compares each pin's rise plus fall energy within a
       factor of 1.35 and passes. No test of the whole walk yet.
   * - C5
     - The load share is limited to the supply's own charge.
     - ``mufar_fa28_1`` with A rising and B = CI = 0 at 1 fF draws 1.25 fJ
       from the supply, less than the load's 1.44 fJ, so the edge reads
       0 fJ. An enable that returns charge to VDD reads negative.
     - low
     - Kept as it is and written down in the user guide, because the rest
       of such a load is charged through the inputs' coupling.
     - ``test_characterise_measure.py`` (energy cases).
   * - C6
     - One inner node times both levels of a disable.
     - A low level is released by the NMOS, whose gate is the select. With
       a 20 kOhm pull to VDD the data current halves 30 ps before the
       select's 50 % point, while the table gives 66 ps.
     - low
     - Open. The disable arcs are negative_unate, and they now have
       transition tables (the inner node's slew), which OpenSTA asks for.
     - ``test_disable_delay_against_a_second_run`` and, for the low level,
       the listed miss ``test_disable_releases_the_level_near_the_stated_time[0-cell_rise]``.
   * - C7
     - A stalled time step failed the whole run.
     - The rmux4 walk at 2.5074 ns and 1 fF with a 2 ps step stopped with
       "Timestep too small" at a ramp corner.
     - low
     - A point that stops so is run once more with half the time step,
       and fails after that.
     - ``test_check_log_failures`` and
       ``test_stalled_step_is_named_before_the_exit_code``, which show that a
       stall is named so that the point can retry it. The retry itself has
       no test.
   * - C8
     - A floating Z could drift before an enable.
     - Z floats 10 to 89 mV off its rail after D toggles at 1 fF.
     - low
     - An enable event counts only when Z lies within 10 % of VDD of the
       other rail, else the point fails.
     - ``test_level_band`` in ``test_characterise_measure.py``.
   * - C9
     - The plan left out the own tests, a second check of max_capacitance,
       failed measures and times.
     - The output slew at the stated max_capacitance was not checked.
     - low
     - Added (see the user guide's tests section).
     - ``test_max_capacitance_against_a_second_run`` and the characteriser
       tests.

Benches
-------

The leakage row that carries the lifted-limit fault, and the settling current
of single-device muxes, were read by reviewers of the architecture with only
the requirements and the plan (findings 10 to 14 and 19 of its review). The
benches were written to the fixed plan, so no review of the code was held.
The runs named below are the signoff run in the clean-clone CI run named in
:doc:`ci` and the study run named in :doc:`comparison`.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - New leakage rows without pending rows would turn CI from OPEN to FAIL.
     - ``signoff run --only spec,lock`` with the new limits gives
       ``fa28_leak: there is no [[bench]] named fa28 yet``, and a project row
       for it is refused by the lock.
     - high
     - The locked pending list held ``mufar:spec:{fa28,fa10,faserf,fatg}_leak*``
       from the start.
     - The ``fa28`` bench now measures ``fa28_leak`` at every point, and its
       row is dropped from ``signoff/pending`` because it passes (4.16 nW at
       worst, tt and 125 C). ``signoff lock`` passes.
   * - 11
     - The lifted-limit fault measured leakage with a full transient walk.
     - A build step of six runs, the spec run again, and a command on a
       clean and a faulted copy would be about 30 runs of 24 s, 6 min of a
       2-core machine that no budget counted.
     - medium
     - The build step and the own command use the DC-only deck of the same
       deck writer, with the same drivers and loads (about 1.5 s a point).
       Only the fault's spec run walks the transient.
     - ``lifted_temperature_limit`` and ``lifted_temperature_limit_points``
       in the signoff run, and their time in :doc:`ci`.
   * - 12
     - ``leak_nw`` missed static current through the input pins.
     - A minimum-width SERF sketch at tt and 125 C with A = B = 0 and
       CI = 1 leaks 0.97 nW from its supply and 0.86 nW from CI through the
       off carry-mux PMOS into CO.
     - medium
     - ``leak_nw`` adds the input drivers' supply less that of the unloaded
       twins at each DC point.
     - ``test_leakage_against_ideal_sources`` in
       ``tests/test_bench_second.py`` compares states 000 and 111 of
       ``mufar_fa28_1`` at tt and 125 C with ideal sources on the inputs:
       4.5176 against 4.5175 nW in state 111, of which 0.1138 nW enters
       through the inputs in both.
   * - 13
     - The 22 nW limit came from a hand-made kit netlist.
     - The flow's ``abc_speed`` mapping is two ``sg13g2_nor2_1``, one
       ``sg13g2_a21oi_1`` and two ``sg13g2_xnor2_1``, with 21.35 to 21.5 nW
       at tt and 125 C, so an adder at 21.8 nW would have passed while
       leaking more than it.
     - low
     - The limit is 21 nW, from the flow's own mapping with its inputs.
     - ``study/kit_adder_mapped.v`` from ``make kit-adder`` is that mapping,
       and the study run gives it 21.67 nW at tt and 125 C through the same
       bench (:doc:`comparison`).
   * - 14
     - The sizing loop still counted input energy by the pin integral.
     - Widening an input device adds C V\ :sup:`2` a rising edge to the
       driver and nothing to a closed-walk pin integral.
     - low
     - The loop's power uses the energy figure's accounting.
     - Open. ``energy_fj`` of the benches uses the drivers' supply less
       their twins'. The sizing loop is not written yet
       (``scope:study:sizing_loop``).
   * - 19
     - Energy and leakage miss the settling current of single-device muxes.
     - After 111 to 000 at tt and 27 C, a 17-device pass-transistor adder
       draws 460 nW at 6 ns, 57 nW at 100 ns and 4.6 nW at 3 us, against
       0.8 nW at DC, so about 40 fJ lands after the 5 ns window.
     - medium
     - ``settle_nw`` and ``settle_worst_nw`` give the own supply's power at
       the end of each step, printed beside ``leak_nw``.
     - ``test_slow_pass_node_settles_above_leakage`` in
       ``tests/test_bench_second.py`` (80.6 nW against 0.38 nW), and the
       study table. Note that even the static ``mufar_fa28_1`` settles above
       its leakage (7.6 against 0.16 nW at tt and 27 C), because its outputs
       approach the rails through devices in weak inversion.

Characterisation budget
-----------------------

Findings 20 to 22 of the architecture's review concern the characteriser's
edge times, its step rule and cells that never reach a rail. The changes that
answer them (exact edge times, a step rule from a study, the side-state walk
of the routing mux and steps that end at settling) were written up as a plan,
and one reviewer, who had only the issue, the Characterisation section of the
architecture and that plan, worked cases through it before the code was
written. The reviewer modelled outputs as single RC poles and ran no
simulator. Its findings are T1 to T8, after the three from the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Deck edge times had six significant digits, so past 1 us every edge
       sat on a 10 ps grid while the measurement used the exact times.
     - ``mufar_rmux4_1`` at ss, 0.0186 ns and 0.18 pF: the next D2 ramp
       began 4 ps before the measured step end, the static current was read
       inside it (-17.6 uA), and D2 to Z fall energy came out 358.9 fJ
       against 4.95 fJ at the corner points.
     - high
     - Edge times are written with 17 digits, and each step ends where the
       next begins in the same float. The static current comes from the
       operating point of the step's final state.
     - ``tests/test_characterise_outliers.py``, which fails on that table
       of the Liberty of 846c1d5 and passes the committed files, and the
       grid study in :doc:`characterisation`.
   * - 21
     - A step rule alone could not give the speed that the budget needs,
       and energy had no absolute floor.
     - ``mufar_fa28_1`` at (0, 0): a 5 ps step moved a slew by 0.69 ps
       against a 0.5 ps bound, and its energies run from 0.008 to 0.518 fJ,
       so a bound of 1 % alone fails today's rule.
     - high
     - Energy and capacitance have a 0.1 fJ and 0.1 fF floor. The mux
       walks 80 events, and steps end at settling. The step is left to
       ngspice's truncation-error control, with a ``chgtol`` that sees
       femtofarad nodes, trapezoidal integration and a 1 ns largest step,
       crossings are read on a cubic, and the points of a slew row share one
       ngspice process.
     - The step study and ``test_time_step_within_bound``. The budget is
       met in the clean-clone run of ``9b41331`` named in :doc:`ci`: 171 s
       against 200 s, and the kit check 114 s against 120 s.
   * - 22
     - A cell that never reaches a rail in some state stops every cell's
       characterisation at that corner.
     - ``mufar_faserf_1`` leaves CO at 29 to 44 % of VDD in states 110 and
       111, so its points are retried and then raise, and ``make
       characterise`` runs every cell in one call.
     - high
     - The cell lists those states with the measured reason, they are
       checked against their DC level with no retry, and one cell's failure
       does not hide the others' tables.
     - ``tests/test_characterise_levels.py``: a toy cell that never settles
       in a listed state is characterised with its arc left out and named
       (``test_listed_state_that_never_settles_is_characterised``,
       ``test_liberty_names_every_missing_arc``), one that fails in an
       unlisted state fails alone while the other cells of the call are
       written (``test_unlisted_state_that_never_settles_fails_its_cell_alone``,
       ``test_command_writes_the_other_cells_and_exits_non_zero``), and a
       listing that no longer holds fails its cell. ``mufar_faserf_1`` lists
       six states in ``cells/functions.toml``.
   * - T1
     - A short step reads the load's tail as static current.
     - A rising output at 0.3 pF with a 0.87 ns time constant enters the 2 %
       band at 3.42 ns, so a step of 1.5 times that still draws 1.13 uA
       1 ps before its end. Taken as static current over the step, that is
       7.0 fJ, and the cut tail is 1.2 fJ more, against energies near
       5 fJ. A fine run on the same lengths would not see it.
     - high
     - The static current is the operating point's, the loads' charge is
       taken as measured (their swing in the step, or the rest of the last
       step's rise), and the fine run uses the long steps.
     - ``test_energy_takes_off_a_tail`` and the grid study in
       :doc:`characterisation`, whose fine run has the long steps.
   * - T2
     - Interpolated lengths are only checked against the 2 % band.
     - A point whose settle time is 1.2 times the bilinear estimate still
       passes the end check, while the next delay moves by about 1 %.
     - medium
     - Each run measures its own settle times and is run once more on them
       if a step ends within 1.5 times its settle time.
     - ``test_step_too_short_for_its_settle_is_run_again`` and its two
       neighbours, and the rerun count that each run prints.
   * - T3
     - The plan gave no length to walk steps that move an output but are
       not kept events.
     - Every input change of ``mufar_fa28_1`` moves S, and at 0.0186 ns and
       0.3 pF a floor of the ramp plus 50 ps is 81 ps against about 3.4 ns
       that S needs.
     - medium
     - Every event walked at the corner points gets an interpolated settle
       time. An event that no corner point walked takes the longest, and
       only a step that moves no output takes the floor.
     - ``test_predicted_lengths``.
   * - T4
     - Select arcs are walked with the other data inputs low, though they
       load the same node Z.
     - Three 0.4 fF inner nodes on about 3 fF of Z and 1 fF of load are
       about 30 % more charge at 0.001 pF, so a comparison at a large load
       would show nothing.
     - medium
     - The full walk and the side-state walk are compared at 0.0186 ns and
       0.001 pF at both corners. An enable counts only right after its own
       select's disable and one edge of its data input, so that Z floats on
       the same path in every walk.
     - The walk study in :doc:`characterisation`: each state that the
       side-state walk keeps lies within 0.01 of the bound of the full walk's
       slowest, and each shared event within 0.08, at both corners
       (``test_side_state_walk_keeps_the_full_walks_figures``). The kept
       states themselves differ for 20 and 18 of 24 arc edges, as ties, which
       stays a listed miss (``test_side_state_walk_keeps_the_full_walks_states``).
   * - T5
     - The outlier bound fails on negative tables and misses two spikes
       side by side.
     - A smooth table from -1.0 to -3.5 fJ flags all 49 entries under a
       ratio bound, and two neighbouring entries of 358.9 and 300 fJ among
       5 fJ hide each other.
     - medium
     - An entry is out if it lies more than twice its 3 x 3 neighbours'
       median (at least the floor, 0.5 fJ or 5 ps) from that median.
     - ``tests/test_characterise_outliers.py``. Note that a dip towards zero
       in a positive table stays inside this bound, so it is not caught.
   * - T6
     - The settle time is undefined for an output that never reaches a
       rail, and a coarse run that fails leaves no lengths.
     - The SERF's CO never enters the band, so its settle time is the whole
       coarse step and its retries reach 184 ns at 0.3 pF.
     - medium
     - A step into a listed state of wrong level needs no settle time and is
       never run again at longer steps. Its level is read at the ends of the
       coarse run's generous steps, and the listing fails when it no longer
       holds. A coarse run that stalls is run once more at a tenth of its
       step, and one that fails raises for its point.
     - ``test_listed_state_that_never_settles_is_characterised`` and
       ``test_stale_listing_fails_its_cell``.
   * - T7
     - The 0.1 ps reference is hours long, and the test point may not
       exercise the rule.
     - A 0.1 ps run of ``mufar_rmux4_1`` at 2.5074 ns and 0.3 pF is about
       6.6 million steps, and at 2.5074 ns and 0.001 pF the step is a
       twentieth of the ramp for every rule.
     - low
     - The study is committed as a case and not run in CI. The test point
       is ``sg13g2_inv_1`` at 2.5074 ns and 0.001 pF, where the control has
       most to do: a rule with a four times longer largest step and 16 times
       the ``trtol`` leaves the bound there.
     - ``test_time_step_within_bound``,
       ``test_four_times_the_step_is_out_of_bound`` and
       ``test_committed_study_holds_the_product_rule``.
   * - T8
     - No budget estimate, and retries not costed.
     - A retry costs three times the point's time, or seven if it fails.
     - low
     - :doc:`ci` gives each cell's time, the extra runs and a projection
       for the ten cells.
     - The CI run named in :doc:`ci`.

Running the studies brought four more faults to light, each mended before the
committed runs:

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Fault
     - Case
     - Fix and test
   * - A trapezoid sum of the supply current misses at a coarse step
     - ``sg13g2_inv_1`` at 2.5074 ns and 0.3 pF: 0.29 fC off at a 100 ps
       step, 1.48 fC at 200 ps, against 0.04 and 0.14 fC from a node that
       ngspice integrates
     - the supply charge comes from that node; the step study
   * - The largest step follows the loaded outputs, while a disable moves an
       unloaded inner node
     - ``mufar_rmux4_1`` at ss, 0.0186 ns and 0.3 pF, at a 50 ps step: the
       S3 turn-off slew came out 47.0 ps with steps that end at settling and
       50.9 ps with long steps, and 43.9 ps in both once breakpoints held the
       step down around it
     - breakpoints around each measured disable at first; the truncation-
       error control with ``chgtol=1e-18`` now resolves the inner node, and
       the step study's ``mufar_rmux4_1`` rows hold its disables without
       them
   * - The level that a floating Z holds depends on the walk before an
       enable
     - ``mufar_rmux4_1`` at tt, 0.0186 ns and 1 fF, S1's enable with D1
       high: Z at -40 mV after S3's disable and an edge of D0 in the full
       walk, at +17 mV after S1's disable and an edge of D1 in the
       side-state walk; delays of 51.90 and 51.32 ps, slews 1.2 ps apart
     - an enable counts only right after its own select's disable and one
       edge of its data input;
       ``test_rmux_enable_follows_its_own_disable_and_data_edge``,
       ``test_enable_after_another_path_does_not_count`` and the walk study
   * - The energy of a non-unate arc jumps where its two senses swap
     - ``mufar_fa28_1`` at ss, A to S fall: four entries of 7.8 fJ among
       2.3 fJ, in the Liberty of 846c1d5 too
     - the energy follows the state slower at most points;
       ``test_energy_follows_the_state_slower_at_most_points`` and the
       outlier test on the committed files

Thesis adders
-------------

Finding 23 of the architecture's review concerns the block's carry figure
once adders join the chain that have no arc in the Liberty, or whose slowest
slow-process point is not the Liberty's 125 C. Drawing ``mufar_faserf_1``
brought findings S1 to S3, from ``make lib``, ``signoff run`` and second
runs on the extracted cell. No separate review of this work was held.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The block's carry through a chain adder with a missing arc, or with
       its slowest ss point away from 125 C, is given as a number.
     - ``mufar_faserf_1`` has no CI to CO arc at either corner, and OpenSTA
       drops the stage or times another path. The schematic study gave
       ``mufar_fa10_1`` a ``carry_ps`` of 1e6 at ss and -40 C.
     - high
     - ``block/figures.tcl`` reports each edge at ``co``. The figure check
       gives the carry as open, naming the stage and edge, where a chain
       adder lacks an edge. ``make block-carry`` scales each listed adder's
       slow stage by its bench's worst ss point over its 125 C point, and
       gives the carry as open, naming the point, where the bench misses an
       edge at some ss point.
     - ``tests/test_blockfigures.py``
       (``test_chain_stage_without_arc_is_open``,
       ``test_bench_missed_edge``, ``test_bench_misses_at_two_points``,
       ``test_bench_worst_of_unequal_points``), and the block runs named in
       :doc:`block`, where bit 2 (``mufar_faserf_1``) leaves the carry open.
   * - S1
     - The outlier check stops ``make characterise`` on a true steep corner
       of a table.
     - ``mufar_faserf_1`` at tt, CI to S fall energy at 2.5074 ns and 1 fF:
       0.956 fJ against a median of -0.196 fJ around it. A second run at a
       0.1 ps step gives 0.945 fJ.
     - medium
     - Such an entry is listed as steep in ``cells/functions.toml`` with its
       reason. The outlier check reports it apart, and it fails on any other
       entry that is out, on a listed entry that is back within the bound
       and on a listing whose table is missing. Every CI run repeats the
       second run.
     - ``tests/test_characterise_outliers.py`` (``test_listed_entry_is_reported_apart``,
       ``test_stale_listing_fails``, ``test_other_entry_still_fails``,
       ``test_garbled_listing_fails``) and
       ``tests/test_characterise_steep.py``.
   * - S2
     - The SERF's CI to S energy at ss disagrees with ``signoff``'s run.
     - ``mufar_faserf_1`` at ss, 18.6 ps and 1 fF: rise plus fall energy
       from CI is 2.236 fJ in the Liberty and 1.062 to 1.067 fJ in
       ``signoff``'s ``arcs`` check. The difference, 1.17 fJ, is the CV2 of
       1 fF at 1.08 V. At tt the check compares B to S and passes.
     - medium
     - A second run with its own deck (CI up and down with A high and B
       low, the supply's charge less the settled current at each end, less
       S's load once) gives 2.236 fJ, and 2.246 fJ with CO unloaded, so CO's
       load takes nothing from the supplies. The Liberty figure stands, and
       the ``arcs`` item stays on ``signoff/pending`` as a ``tool:`` row with
       both figures.
     - ``tests/test_characterise_second.py``
       (``test_serf_ci_to_s_energy_against_a_second_run``)
   * - S3
     - Edges beside another output's listed level are too fast.
     - A to CO rise at ss, 18.6 ps, 64.8 fF: table 1.487 ns, DC start
       1.717 ns (test run on ``8f9dc0d``).
     - low
     - Later of walk and DC starts.
     - ``tests/test_characterise_second.py``
