Characterisation
================

The Liberty files in ``lib/`` are written by the project's own characteriser,
``mufar/characterise``, from the netlists that ``signoff extract`` writes into
``build/extracted`` (C-only parasitics) and the kit's device models. They hold
non-linear delay, slew and energy tables on the kit's 7 x 7 index, with the
kit's units and thresholds, so that they read like the kit's own
``sg13g2_stdcell`` Liberty in any tool.

.. list-table::
   :header-rows: 1
   :widths: 32 14 12 12 30

   * - File
     - Models
     - VDD
     - Temperature
     - Use
   * - ``lib/mufar_typ_1p20V_25C.lib``
     - ``mos_tt``
     - 1.2 V
     - 25 C
     - typical timing and power, and the Verilog specify blocks
   * - ``lib/mufar_slow_1p08V_125C.lib``
     - ``mos_ss``
     - 1.08 V
     - 125 C
     - slow timing

Both files say in their header that they are generated and by what. Do not
edit them. Run ``make lib``, which characterises every drawn cell into
``build/lib``, copies the two files to ``lib/`` and writes the specify block of
each ``cells/<cell>.v`` from the typical file. ``make test`` characterises into
``build/lib`` only, and ``signoff``'s ``rebuilt`` check compares the committed
files with those, figure by figure within 1 %.

How a cell is measured
----------------------

The characteriser reads each cell's inputs, Liberty functions and three-state
conditions from ``cells/functions.toml``, and the legal input states from the
``legal`` expression of ``signoff/mufar.toml``. An event is one input edge
between two legal states that moves at least one output. ``mufar_fa28_1`` has
24 events, and ``mufar_rmux4_1`` has 192, because only one select may be high.

Every point of the index gets one ngspice transient that walks its events one
after another from the first legal state. Each input is a straight ramp from
rail to rail over its slew divided by 0.6, so that the slew between 20 % and
80 % is the index value, and every output is loaded by the index load. Edge
times are written to the deck with 17 significant digits, and every step ends
exactly where the next one begins, so the deck and the measurement agree on
every edge. The transient uses the time step rule below and one thread.

The side states are swept at the four corner points of the index, and only
where they can move an arc. A data arc is walked over every level of the
other inputs. A three-state enable or disable is walked only over the inputs
that the enabled output reads, so ``Sk`` of the routing mux is walked over the
level of ``Dk`` while the other data inputs stay low. That gives 80 events for
``mufar_rmux4_1`` and all 24 for ``mufar_fa28_1``. The slowest of them over
the four corner points is kept for each arc, output edge and input edge, and
the other 45 points walk the kept events only. Those points run one slew row
to an ngspice process, one transient after another, with ``alter`` setting
the next point's waveforms and loads, because loading the kit's models takes
about a quarter of a second a process, longer than the whole walk of the kit
inverter (about 190 time points). A point that needs another run gets a
process of its own. A test runs three inverter points both ways and finds
every figure within a tenth of the study's bound.

Time step
~~~~~~~~~

ngspice's truncation-error control sets the time step. The deck asks for
trapezoidal integration with ``chgtol=1e-17``, ``trtol=1`` and
``reltol=3e-4``, and a largest step of 1 ns, which only bounds the step in the
quiet tails. The control measures the error of each charge against the larger
of that charge and ``chgtol``. The default ``chgtol`` of 1e-14 C is larger
than the whole charge of a 1 fF node at 1.2 V (1.2 fC), so under the defaults
the control steps over the edges of small nodes, and only a small fixed step
resolved them. That was the rule before this one: a tenth of the fastest
output edge to expect (at most 25 ps), with breakpoints 0.8 ps apart around
each disable. The product's 1e-17 C is a hundredth of the charge of a 1 fF
node. Trapezoidal integration has three eighths of gear's error term at
second order (1/12 against 2/9), so it takes longer steps at the same
tolerance. The coarse run that
finds the settle times keeps gear and ngspice's tolerances.

Delays and slews read each 20, 50 and 80 % crossing on the cubic through the
two time points on either side of it. In trial runs at the study's corner
points the cubic took off 40 to 60 % of the error that a straight line
between the two points left at the same steps. Each crossing stays between
its two time points.

The rule comes from a study of every Liberty figure of ``mufar_fa28_1``,
``mufar_rmux4_1`` and ``sg13g2_inv_1``: each kept event's delay, slew and
energy, and each pin's capacitance. The study covers the four corner points of
the index at both corners. Each of seven candidate rules runs on the same step
lengths as a reference with a 0.1 ps largest step, gear and ngspice's
tolerances. A rule holds when every delay and slew lies within 1 % or 0.5 ps
of the reference, whichever is larger, and every energy and capacitance within
1 % or 0.1 fJ (0.1 fF). Each figure below is the worst of its kind over the
study, as a share of that bound, so 1.00 is the bound itself. The product's
rule is the rule with the fewest time points among those that hold. ``make
step-study`` writes the study to ``tests/cases/characterise/step_study.json``.

The committed case was made on 2026-12-23 on the code of ``9b41331``. Its
decks ran on 6 workers under the same code but for a slower way of reading
the cubic crossings, which gives the same figures within 2e-10 of the bound.
The case was then written by a second pass with ``--reuse``, which read every
waveform again, so the run times in the case are those of reading, and the
table counts time points, which both passes share. The references of
``mufar_fa28_1`` and ``sg13g2_inv_1`` had run on the same decks in earlier
passes of the same day and were read again.

.. include:: study/step_study_table.rst

Under ngspice's own tolerances the rule misses by up to 309 times the bound,
because the control steps over the edges of the small nodes. With
``chgtol`` lowered, gear holds at ``reltol=1e-4`` with 137,139 time points,
and trapezoidal integration holds from ``reltol=5e-4`` down. The product's
rule holds with 54,829 time points, the fewest of the four that hold. Its
worst figure is the energy of ``sg13g2_inv_1`` at 0.90 of the bound. The
rule with ``reltol=4e-4`` lies at 1.00 on a delay of ``mufar_rmux4_1``, just
past the bound, so it is not taken. The rule before this one, a tenth of
the expected edge, held every figure except the slews at 2.5074 ns and 1 fF,
which were up to 14 times the bound off (the study on the code of
``ff3218b``).

Step length
~~~~~~~~~~~

A step ends at twice the time that its outputs take to settle within 2 % of
VDD of their rail, measured from the step's edge, and at least 50 ps after the
input ramp. At each corner point a coarse run with long steps (the ramp plus
0.6 ns plus 100 kOhm times the load, and a largest step of the whole expected
edge) gives each step's settle time. Every other point takes each event's
settle time interpolated between the four corner points, bilinear in slew and
load. A run whose step ends within 1.5 times its own measured settle time is
run once more on the measured times. A point whose outputs are not within 2 %
of their rail at the end of a step is run again with every step two and four
times longer, and its cell fails after that. An output in a state of known
wrong level is exempt from this check (see below).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Measurement
   * - delay
     - from the input's 50 % point to the output's last 50 % crossing in the
       step, each crossing on the cubic through the time points around it
   * - slew
     - from the output's 20 % crossing to its 80 % crossing around that point
   * - side state
     - every event at the four corner points of the index, then the slowest
       state over those points for each arc, output edge and input edge, so
       both senses of a non-unate arc keep their own state; the table takes
       the slower of the kept states at every point
   * - internal energy
     - the charge that the cell's own supply gives over the step, less the
       static current of the step's final state from the operating point
       times the step's length, and less the charge that each load took
       (the full swing of a rising output, or the rest of the last step's
       rise that an output driven before the step still takes before the
       input's 50 % point) as
       far as the supply's charge covers it, times VDD; shared equally by
       the outputs whose edges are measured. The supply's charge comes from a node that
       ngspice integrates on its own time points, because a trapezoid sum
       over the samples missed the kit inverter's charge at 0.3 pF by
       0.29 fC (0.08 %) at a 100 ps step, three times the bound
   * - pin capacitance
     - charge into the pin over a rising and a falling step at 18.6 ps and
       1 fF, divided by VDD, with the cell in the state of the pin's own arc.
       The figure holds in that state only. An input that drives a node
       through a pass device (A, B and CI of ``mufar_faserf_1``) takes more
       charge in the states where that device conducts
   * - leakage
     - one operating point with one copy of the cell in each legal state,
       the power of every source of that copy (supply and inputs), in pW;
       ``cell_leakage_power`` is the mean over the states
   * - max_capacitance
     - the largest load at which every output slew of the fastest-input row
       stays within 2.5074 ns, by linear interpolation in that corner's tables

The leakage counts the inputs' sources, because a transmission gate leaks from
one data input to another through Z. For ``mufar_rmux4_1`` at tt all sources
give 144 pW (the committed typical file), while the supply alone gave 45 pW in
the design review's run.

The routing mux
---------------

``mufar_rmux4_1`` carries three kinds of arc from each select and data pin.
Each Dk to Z arc has ``when`` Sk high and the other selects low, and each Sk
has a ``three_state_enable`` and a ``three_state_disable`` arc with ``when``
the other selects low. An enable event counts only when the floating Z holds
the other rail within 10 % of VDD, so that every enable starts at the other
rail, and only right after its own select's disable and one edge of its data
input, so that Z comes to it on the same path in every walk. Z states ``three_state`` with every select low, and its capacitance is
measured with every select low by driving Z from outside.

A disable moves no output, so its delay is taken from the inner node
``Sk_N`` that ``cells/functions.toml`` names: the time from the select's 50 %
point to the node's last mid-rail crossing, and the node's slew as the
transition. ``signoff`` does not simulate disable arcs, and a second
simulation in ``tests/test_characterise_second.py`` checks them.

Keep these limits in mind when you time a routing path:

* The data pin states its capacitance with its select on (12.1 fF at tt in
  the committed typical file), but its driver also charges Z's load through
  the gate, which no NLDM table can show. In the design review's run a
  ``sg13g2_buf_1`` into D0 with 23.4 fF on Z took 0.240 ns in ngspice, 33 %
  more than the sum of the two tables.
* OpenSTA adds Z's own 9.4 fF to the load of Z's net, while the tables are
  indexed by the load outside the cell, so the D to Z delay it reads is
  pessimistic by that much load.
* A low level is released earlier than the disable table says, because its
  NMOS turns off with the select itself.

States of known wrong level
---------------------------

Some cells are kept as published even where an output does not reach its
rail, and ``mufar_faserf_1`` is one of them. Each such state is listed in
``cells/functions.toml`` under ``wrong_levels``, by output and input state,
with the measured reason. The state is written as the levels of the inputs in
the order of ``inputs``:

.. code-block:: toml

   [mufar_faserf_1.wrong_levels.CO]
   "110" = """\
       P is one threshold short of VDD for A = B = 1, ... 25.2 % of VDD at tt,
       1.2 V, 25 C and 19.1 % at ss, 1.08 V, 125 C ..."""

Each reason must give the level, the corner and what was measured, because
the Liberty file repeats it. A state that is no legal input state, an output
that the cell lacks, a three-state output and an empty reason are errors, and
so is ``*/`` in a reason.

A step into a listed state does not have to settle, and it is never run again
at longer steps for that. Its length is set by the other outputs, and by the
listed output's last crossing of its far slew threshold (80 % for a high
level, 20 % for a low one) where it crosses. The listed output's level is
read at the end of every step into the state in the coarse runs at the four
corner points, whose steps are the generous ones (the ramp plus 0.6 ns plus
100 kOhm times the load). It is not read from a DC operating point, because
the operating point is reached only through subthreshold conduction over
microseconds. That point puts the SERF's CO in state 110 at 80.8 % of VDD at
tt and 83.5 % at ss, while a separate ngspice transient at tt and 1 fF left it
at 43.7 % 10 ns after B rose from 100. The product's
own steps are not read either, because they may end as soon as the other
outputs settle. The cell fails when no step entered a listed state, or when
every step into it ended within 2 % of VDD of the rail. In that case the
listing is stale, and you must remove it.

The arcs follow these rules:

* An edge that starts in a listed state of its output is not measured,
  because its start level depends on how long the walk stayed in that state.
* An edge that starts where another output sits at its listed level is
  measured twice. The walk gives it as the cell meets it one step after
  entering the state, and a run of its own gives it from the DC operating
  point of the state, where the cell has rested for good. Each output takes
  the delay, slew and energy of the start that gives the later edge, and
  misses the edge if either start does. The listed level creeps for
  microseconds, and the edge beside it can slow down or speed up as it goes.
  A stay between the two starts is not run.
* The run from the DC point is one step after a 0.1 ns lead, at first 1.15
  times as long as a walk's step on the edge's settle time in the walk. Its
  figures are read over the length that a walk's step would take from the
  run's own settle time, because the energy of a step into a creeping level
  grows with the step. A step that is shorter than that runs again, and the
  cell fails after four runs.
* An edge into a listed state counts only if the output passes 20, 50 and
  80 % within the step, because a Liberty table needs both a delay and a slew.
* A side state is kept for an arc only if every edge of the arc in that side
  state counts at all four corner points. The slowest kept side state is then
  chosen as for any other cell, and a kept edge that does not cross at another
  point fails the cell.
* When some side states are left out, the arc's ``when`` names those that are
  kept, and its ``timing_sense`` is taken over them. An arc with no side state
  left is not written.
* The energy of an event is shared by the outputs whose edges count, and the
  leakage of a listed state is that of its DC operating point.
* The charge of a load at a known wrong level is taken off the supply's charge
  only as far as the charge that entered through the inputs does not fill it.
  Each input counts only where charge went in. That is because the SERF's CO
  fills from A and CI through pass devices, while its S in 001 and 111 fills
  partly from VDD through P. Without that credit, CO's charge from A zeroed
  the energy of S at most points.

A comment at the cell group lists every listed state with its reason and the
range of levels at that corner, then every arc that is left out in some side
states, and every arc that is left out whole, each with the reason for each
edge, and last every edge that is also run from a DC point. The library header says that such comments can appear. The
``.times.json`` file beside the Liberty file gives the same ranges under
``levels``.

``mufar_faserf_1`` lists six states. The ranges below were measured on its
extracted netlist by ``make lib``. Each range covers the ends of the generous
steps at the four corner points.

.. list-table::
   :header-rows: 1
   :widths: 12 18 35 35

   * - Output
     - A B CI
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - S
     - 001
     - 57.5 to 69.0 %
     - 52.5 to 66.7 %
   * - S
     - 111
     - 51.4 to 60.3 %
     - 45.6 to 79.3 %
   * - CO
     - 010
     - -16.4 to 47.6 %
     - -16.6 to 53.1 %
   * - CO
     - 100
     - 1.1 to 47.6 %
     - 1.0 to 53.1 %
   * - CO
     - 110
     - 22.4 to 73.9 %
     - 16.4 to 73.5 %
   * - CO
     - 111
     - 68.5 to 100.3 %
     - 68.8 to 100.5 %

At the slow corner S in 111 ends some steps below 50 %, and CO in 100 and
010 ends some above 50 %, so both read as the wrong logic level there. The
Liberty file of this cell holds these arcs at both corners:

.. list-table::
   :header-rows: 1
   :widths: 14 16 40 30

   * - Arc
     - ``when``
     - Side states left out
     - Edges also run from a DC point (A B CI)
   * - A to S
     - ``!CI``
     - CI high, where S rises into 001 or 111 without passing 80 %, or
       starts there
     - S fall from 010 and 100, S rise from 110
   * - B to S
     - ``!CI``
     - CI high, as for A
     - S fall from 010 and 100, S rise from 110
   * - CI to S
     - ``A&!B|!A&B``
     - A equal to B, as for A
     - S fall from 010 and 100
   * - A to CO
     - ``!B&CI``
     - B high and CI low, where CO rises into 110 or starts there
     - CO rise from 001
   * - B to CO
     - ``!A&CI``
     - A high and CI low, as for A
     - CO rise from 001
   * - CI to CO
     - not written
     - every side state, because CO rises from the wrong level of 100 or 010
       and falls into it without passing 20 %
     - none

Note that a timing tool finds no path from CI to CO through
``mufar_faserf_1``. The outlier check of ``make characterise`` finds one
entry of this cell out of its neighbours at typ, the CI to S fall energy at
2.5074 ns and 1 fF (0.887 fJ against a median of -0.288 fJ around it, in
``make lib`` on the code of ``4a7f9a1``). A run of that point with a 0.1 ps
step (``tests/test_characterise_steep.py`` on the same code) gave 0.876 and
0.892 fJ for the two events that the entry can come from, so the entry is a steep corner of the table and
not a fault of the run. It is listed as steep in
``cells/functions.toml``, and the check reports it apart. A listed entry that
comes back within the bound, or whose table is gone, fails the check, and
``tests/test_characterise_steep.py`` repeats the 0.1 ps run in every CI run.
``mufar_fa10_1`` settles in every state at both corners
and lists none.

When a cell fails
-----------------

One call characterises several cells at one corner, and a cell that fails
drops out alone. A cell fails on an ngspice error, an output that does not
settle outside a listed state, a kept edge with no crossing at some point, a
stale listing, a missing netlist or an entry of ``cells/functions.toml`` that
cannot be read. The other cells are still characterised. The Liberty file is
written with every cell that succeeded, and its header begins with a comment
marked ``INCOMPLETE`` that names each failed cell with its error. The
``.times.json`` file lists them under ``failed``. The command prints each
error and exits with 1, so ``make characterise`` stops and ``make lib`` never
copies an incomplete file to ``lib/``.

Check against the kit
---------------------

The characteriser runs unchanged on four kit cells (``sg13g2_inv_1``,
``sg13g2_nand2_1``, ``sg13g2_xnor2_1`` and ``sg13g2_mux2_1``), extracted by
``signoff extract`` like the drawn cells, and ``signoff/kitref.toml`` (kind
``models``, ``parasitics = "c"``) compares the result with the kit's own
Liberty at both corners. ``make kitref`` runs both steps, and CI runs it. For
these cells the index is the kit's with the midpoints of every interval and
two more loads (3 fF and 6 fF), because ``signoff`` also checks a point
between the grid points for kind ``models``. In a trial run of
``signoff run signoff/kitref.toml`` on the kit's own 7 x 7 index,
``sg13g2_nand2_1`` at the slow corner lay 10.8 % off between 1 fF and
23.4 fF, as the kit's own table does at that point.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Corner
     - Median error
     - Furthest cell
   * - typ_1p20V_25C
     - 3.09 %
     - ``sg13g2_inv_1``, 6.44 %
   * - slow_1p08V_125C
     - 2.43 %
     - ``sg13g2_inv_1``, 5.18 %

The limit is 10 %, and each median is taken over 6,240 table entries. The
figures come from the ``kitref`` step of the clean-clone run of ``9b41331``
named in :doc:`ci`, in which ``signoff run signoff/kitref.toml`` ended with
``SIGNOFF PASS``. At the step rule before this one they were 3.19 % and
2.55 %, and before any study 3.32 % and 2.62 %.

Tests
-----

``make test`` runs the characteriser's own tests:

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - File
     - What it checks
   * - ``tests/test_characterise_measure.py``
     - crossings, delays, slews, charges and energies against values worked
       out in each test, crossings on a cubic that must be exact on a
       sampled cubic where the straight line is off by more than 1 ps, each
       band 1 mV either side, the slowest and the smallest pick in both
       orders
   * - ``tests/test_characterise_raw.py``
     - a real ngspice raw file, and truncated, garbled and missing ones,
       which must fail
   * - ``tests/test_characterise_logic.py``
     - Liberty functions, events, arcs, ``when`` and walks, that no walk
       passes through an illegal state, and that each measured enable
       follows its own select's disable and one edge of its data input
   * - ``tests/test_characterise_runs.py``
     - failed ngspice logs, short and garbled transients, the leakage reader,
       the side-state pick in both orders (the routing mux's too), the energy
       of a non-unate arc, step lengths from settle times and their rerun,
       one kit inverter point at 2.5074 ns and 1 fF at the product's rule
       against a 0.1 ps step within the study's bound, which a rule with a
       four times longer step leaves, three inverter points in one ngspice
       process against each on its own, a row that stalls, and decks that
       may not share a process
   * - ``tests/test_characterise_levels.py``
     - the ``wrong_levels`` entry (a state that is no legal input state, an
       unknown output, a missing reason, each an error), the ``when`` of the
       side states kept, a listed level 0.1 % either side of the 2 % band and
       in both orders, the pick of a side state that crosses over a slower one
       that misses at one corner point, in both orders, the supply's share
       of a wrong level's load charge 0.1 fC either side of the inputs'
       charge and in both orders, and two behavioural
       toy cells in ``tests/cases/characterise``. ``toy_stuck`` keeps A to Y
       with ``when`` ``!B`` and leaves B to Z out, ``toy_creep`` never settles
       in an unlisted state and fails while ``toy_stuck`` in the same call is
       written, a stale listing fails, and the command writes the other cells
       and exits with 1. For edges beside a listed level: the SERF's events
       that also run from a DC point, the later of the two starts 0.1 ps
       either side and in both orders, a miss in either start, and the
       ``toy_rest`` cells, whose B to Y tables must match an RC delay worked
       out in the test where the later edge comes from the DC point
       (``toy_rest_slow``) or from the walk (``toy_rest_fast``), while
       ``toy_rest_stall``, which never settles from its DC point, fails
   * - ``tests/test_characterise_convergence.py``
     - the study's bounds just inside and just past, the worst and the
       cheapest pick in both orders, the committed step, walk and grid
       studies, and the rule that the decks write
   * - ``tests/test_characterise_outliers.py``
     - the outlier bound both ways on made-up tables, the table of 846c1d5
       with its 359 fJ entry, and the committed Liberty files
   * - ``tests/test_characterise_second.py``
     - the disable delay and max_capacitance against separate ngspice runs,
       the SERF's CI to S energy, and its A to CO rise and A to S fall at
       ss against runs from the DC point of their start states
   * - ``tests/test_specify.py``
     - the specify writer, and that each Verilog delay is the typical
       table's entry at 0.0966 ns and 0.0234 pF

Checks of the walk and the step lengths
---------------------------------------

``make walk-study`` runs ``mufar_rmux4_1`` at 0.0186 ns and 1 fF once with
all 192 events and once with the 80 of the side-state walk. For every arc,
output edge and input edge it compares the state that each walk keeps, and
how far the state that the side-state walk keeps lies from the full walk's
slowest, both read in the full walk. It also compares the figures of the
events that both walks take
(``tests/cases/characterise/walk_study.json``, made on 2026-12-23 on the code of ``9b41331`` on 2
workers pinned to 2 cores, while the step study ran on the other six):

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 12 12 12 12

   * - Corner
     - Kept states that differ
     - Walk time, full and side (s)
     - Furthest kept state
     - Worst delay
     - Worst slew
     - Worst energy
   * - typ_1p20V_25C
     - 20 of 24
     - 13.0 and 5.9
     - 0.01
     - 0.01
     - 0.02
     - 0.00
   * - slow_1p08V_125C
     - 18 of 24
     - 12.9 and 5.5
     - 0.01
     - 0.02
     - 0.08
     - 0.00

The figures are shares of the study's bound. Every state that the side-state
walk keeps lies within 0.01 of the bound of the full walk's slowest, and every
event gives the same figures in both walks within 0.08 of the bound. Where
the kept states differ, the states are equal within that 0.01, and the pick
between them turns on a few femtoseconds, so the side-state walk keeps the full
walk's figures but not always its state. The strict test of equal states stays
as a listed miss, and a second test holds the figures to the bound.

An enable counts only right after the disable of its own select and one edge
of its data input, so that the floating Z comes to it on the same path in
every walk. Before that rule, Z held whatever the walk had left on it. In
the typical full walk, S1's enable with D1 high found Z at -40 mV after S3's
disable and an edge of D0. In the side-state walk it found Z at +17 mV after
S1's disable and an edge of D1. Its delay came out 51.90 ps in the full walk
and 51.32 ps in the side-state walk, and its slew 1.2 ps apart. Those figures
made the two walks keep different states up to 3.2 times the bound apart.

``make grid-study`` characterises both drawn cells at the slow corner twice:
once as the product does, and once with the long steps (the ramp plus 0.6 ns
plus 100 kOhm times the load), a tenth of the largest step and a sixteenth of
``trtol``. It compares every Liberty entry with the study's bound
(``tests/cases/characterise/grid_study.json``, made on 2026-12-23 on the code
of ``9b41331`` on 4 workers, while the step study's second pass ran beside it):

.. list-table::
   :header-rows: 1
   :widths: 22 18 15 15 15 15

   * - Cell
     - Entries out of the bound
     - Worst delay
     - Worst slew
     - Worst energy
     - Worst capacitance
   * - ``mufar_fa28_1``
     - 2 of 1,770
     - 1.11
     - 0.55
     - 1.10
     - 0.08
   * - ``mufar_rmux4_1``
     - 0 of 3,152
     - 0.44
     - 0.50
     - 0.22
     - 0.14

The two entries out of the bound are both at 0.0186 ns and 1 fF: the CI to CO
rise delay (202.4 ps against 200.2 ps) and the A to S fall energy (7.82 fJ
against 7.71 fJ). At that point the step study holds every figure against the
0.1 ps reference on the product's own step lengths. So these two entries come
from what else the fine run changes: its long steps, or the state that its
corner points keep. They have not been traced yet.
This is open and listed as a miss of the grid study's test. The product run
took 46 s and the fine run 103 s.

Characterisation time
---------------------

The time of each cell is the time its runs took, summed over the workers, in
the clean-clone run of ``9b41331`` named in :doc:`ci` (2 workers on 2 cores),
with the time points of its transients.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - ``mufar_fa28_1``
     - 74 s, 162,513 points
     - 74 s, 160,008 points
   * - ``mufar_rmux4_1``
     - 74 s, 183,086 points
     - 78 s, 191,159 points
   * - ``mufar_fa10_1``, schematic
     - 43 s, 141,393 points
     - 63 s, 149,778 points
   * - ``mufar_faserf_1``, schematic
     - 19 s, 95,631 points
     - 25 s, 91,065 points
   * - ``sg13g2_inv_1``, kit check
     - 4 s, 34,162 points
     - 4 s, 33,209 points
   * - ``sg13g2_nand2_1``, kit check
     - 9 s, 78,670 points
     - 9 s, 76,374 points
   * - ``sg13g2_xnor2_1``, kit check
     - 37 s, 202,421 points
     - 35 s, 196,256 points
   * - ``sg13g2_mux2_1``, kit check
     - 55 s, 264,487 points
     - 53 s, 257,374 points

The rows of ``mufar_fa10_1`` and ``mufar_faserf_1`` come from another run, on
the code of ``856e823``: one call of all four cells at each corner on 2 workers
pinned to 2 cores with ``taskset``, while other runs shared the machine, with
the two new cells on their schematic netlists. The calls took 117 s at typ and
136 s at slow, and the tables of ``mufar_fa28_1`` and ``mufar_rmux4_1`` came
out the same as in the committed files.

``test_disable_releases_the_level_near_the_stated_time[0-cell_rise]`` is a listed miss (a strict ``xfail``) because a low level is released earlier than the disable table says, as described above.
