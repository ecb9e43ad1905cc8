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
every edge. The transient uses gear integration, ngspice's default tolerances
and one thread.

The side states are swept at the four corner points of the index, and only
where they can move an arc. A data arc is walked over every level of the
other inputs. A three-state enable or disable is walked only over the inputs
that the enabled output reads, so ``Sk`` of the routing mux is walked over the
level of ``Dk`` while the other data inputs stay low. That gives 80 events for
``mufar_rmux4_1`` and all 24 for ``mufar_fa28_1``. The slowest of them over
the four corner points is kept for each arc, output edge and input edge, and
the other 45 points walk the kept events only.

Time step
~~~~~~~~~

The largest time step is a tenth of the fastest output edge to expect at the
point: 8 ps plus 4 kOhm times the load, or a twentieth of the input ramp if
that is longer, and never more than 25 ps. A disable moves an inner node that
is not loaded, so around each measured disable the deck adds breakpoints a
tenth of the unloaded edge apart (0.8 ps, or a two-hundredth of the ramp),
from the select's ramp to 300 ps after it. The ngspice tolerances are the
defaults.

The rule comes from a study that runs every Liberty figure of
``mufar_fa28_1``, ``mufar_rmux4_1`` and ``sg13g2_inv_1`` (each kept event's
delay, slew and energy, and each pin's capacitance) at the four corner points
of the index and both corners, at eight candidate rules and at a 0.1 ps
largest step on the same step lengths. A rule holds when every delay and slew
lies within 1 % or 0.5 ps of the 0.1 ps run, whichever is larger, and every
energy and capacitance within 1 % or 0.1 fJ (0.1 fF). Each figure below is the
worst over the study of its kind, as a share of that bound, so 1.00 is the
bound itself. ``make step-study`` writes the study to
``tests/cases/characterise/step_study.json``.

The committed case was made on 2026-12-23 on the code of ``ff3218b`` in two
runs on 7 and 6 workers. The first ran all three cells (1143 s,
``step_study_first.json``). The routing mux was then run again on its own,
because the breakpoints around its disables had moved to the measured disables
only (``step_study_rmux4_timed.json``), and read once more with ``--reuse``
after its enable energies stopped taking off a charge that a floating output
never took from the supply, and its rows replace those of the first run. The
run times in the table are those of the runs that simulated.

.. include:: study/step_study_table.rst

No rule that was tried holds every figure. At 2.5074 ns and 0.001 pF the S
edge of ``mufar_fa28_1`` takes about 48 ps and the Z edge of
``mufar_rmux4_1`` about 150 ps, against the 209 ps (a twentieth of the ramp)
that the rule expects, so their slews lie up to 14 times the bound off. Every
other figure at that point, and every figure at the other three corner points,
holds at the product's rule, which is the cheapest rule that holds them. A
rule that takes a share of the edges each point measures would hold them, but
at this point it would cost the routing mux about four times its present time.
This is open and listed as a miss of the study's test.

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
times longer, and fails after that.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Measurement
   * - delay
     - from the input's 50 % point to the output's last 50 % crossing in the
       step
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
       the outputs that switch. The supply's charge comes from a node that
       ngspice integrates on its own time points, because a trapezoid sum
       over the samples missed the kit inverter's charge at 0.3 pF by
       0.29 fC (0.08 %) at a 100 ps step, three times the bound
   * - pin capacitance
     - charge into the pin over a rising and a falling step at 18.6 ps and
       1 fF, divided by VDD, with the cell in the state of the pin's own arc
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
rail. Z states ``three_state`` with every select low, and its capacitance is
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
     - 3.19 %
     - ``sg13g2_inv_1``, 6.67 %
   * - slow_1p08V_125C
     - 2.55 %
     - ``sg13g2_inv_1``, 5.56 %

The limit is 10 %, and each median is taken over 6,240 table entries. The
figures come from the ``kitref`` step of the clean-clone run named in :doc:`ci`, in which
``signoff run signoff/kitref.toml`` ended with ``SIGNOFF PASS``. Before the
step rule of the study they were 3.32 % and 2.62 %.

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
       out in each test, each band
       1 mV either side, the slowest and the smallest pick in both orders
   * - ``tests/test_characterise_raw.py``
     - a real ngspice raw file, and truncated, garbled and missing ones,
       which must fail
   * - ``tests/test_characterise_logic.py``
     - Liberty functions, events, arcs, ``when`` and walks, and that no walk
       passes through an illegal state
   * - ``tests/test_characterise_runs.py``
     - failed ngspice logs, short and garbled transients, the leakage reader,
       the side-state pick in both orders (the routing mux's too), the energy
       of a non-unate arc, step lengths from settle times and their rerun,
       and one kit inverter point at the product's time step against a
       0.1 ps step within the study's bound, which a step four times longer
       leaves
   * - ``tests/test_characterise_convergence.py``
     - the study's bounds just inside and just past, the worst and the
       cheapest pick in both orders, the committed study, and the
       breakpoints around a disable
   * - ``tests/test_characterise_outliers.py``
     - the outlier bound both ways on made-up tables, the table of 846c1d5
       with its 359 fJ entry, and the committed Liberty files
   * - ``tests/test_characterise_second.py``
     - the disable delay and max_capacitance against separate ngspice runs
   * - ``tests/test_specify.py``
     - the specify writer, and that each Verilog delay is the typical
       table's entry at 0.0966 ns and 0.0234 pF

Checks of the walk and the step lengths
---------------------------------------

``make walk-study`` runs ``mufar_rmux4_1`` at 0.0186 ns and 1 fF once with
all 192 events and once with the 80 of the side-state walk, and compares the
state that each walk keeps for every arc, output edge and input edge, and the
figures of the events that both walk. The side-state walk does not keep the
same states (``tests/cases/characterise/walk_study.json``, made on 2026-12-23
on the code of ``ff3218b``, its waveforms read once more with ``--reuse`` after
the enable energy change):

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 14 14 14

   * - Corner
     - Kept states that differ
     - Walk time, full and side (s)
     - Worst delay
     - Worst slew
     - Worst energy
   * - typ_1p20V_25C
     - 18 of 24
     - 104.8 and 13.7
     - 1.08
     - 1.99
     - 2.34
   * - slow_1p08V_125C
     - 19 of 24
     - 54.3 and 15.3
     - 1.83
     - 2.44
     - 1.86

The worst figures are shares of the study's bound, for the same event in the
two walks. A select's slowest state has another data input high, which the
side-state walk never takes, and the same data event differs by about 1 ps
between the walks because the floating nodes of the off gates hold what the
walk before them left. This is open and listed as a miss of the walk study's
test. A walk of each select over the other data inputs all low and all high
(96 events) is the next step that the review proposed.

``make grid-study`` characterises both drawn cells at the slow corner twice,
once as the product does and once with the long steps (the ramp plus 0.6 ns
plus 100 kOhm times the load) and a quarter of the product's step, and
compares every Liberty entry with the study's bound
(``tests/cases/characterise/grid_study.json``, made on 2026-12-23 on the code
of ``ff3218b`` on 4 workers):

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
     - 21 of 1,770
     - 1.07
     - 7.37
     - 1.11
     - 0.02
   * - ``mufar_rmux4_1``
     - 10 of 3,152
     - 1.11
     - 1.48
     - 0.30
     - 0.03

The worst slew is that of S at 2.5074 ns and 1 fF, the point where the step
study finds the rule too coarse. The worst delay and energy of the adder lie at
0.0186 ns and 1 fF, 1.07 and 1.11 times the bound, and those of the mux at the
smallest loads as well. This is open and listed as a miss of the grid study's
test. The first pass of this study took 168 s for the product run and 802 s
for the fine run on 4 workers. It stopped while writing the case, so the case
was written by a second pass (``--reuse``) that read the same waveforms again,
and the times in the case are those of that pass.

Characterisation time
---------------------

The time of each cell is the time its runs took, summed over the workers, in
the clean-clone run of ``ff3218b`` named in :doc:`ci` (2 workers on 2 cores).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - typ_1p20V_25C (s)
     - slow_1p08V_125C (s)
   * - ``mufar_fa28_1``
     - 137
     - 197
   * - ``mufar_rmux4_1``
     - 258
     - 295
   * - ``sg13g2_inv_1``, kit check
     - 30
     - 34
   * - ``sg13g2_nand2_1``, kit check
     - 37
     - 40
   * - ``sg13g2_xnor2_1``, kit check
     - 72
     - 88
   * - ``sg13g2_mux2_1``, kit check
     - 86
     - 101

``test_disable_releases_the_level_near_the_stated_time[0-cell_rise]`` is a listed miss (a strict ``xfail``) because a low level is released earlier than the disable table says, as described above.
