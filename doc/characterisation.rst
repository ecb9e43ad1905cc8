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
80 % is the index value, and every output is loaded by the index load. The
transient uses gear integration and one thread. Its largest time step is a
tenth of the fastest output edge that can be expected at that point (8 ps plus
4 kOhm times the load, or a twentieth of the input ramp if that is longer),
because a fast output behind a slow ramp needs a fine step while the ramp
itself is held by its breakpoints. A step lasts the ramp plus 0.6 ns plus
100 kOhm times the load, and every driven output must then lie within 2 % of
VDD of its rail.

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
     - supply energy over the step, less the leakage and, for each output
       that rises, the load's C V\ :sup:`2` as far as the supply's charge
       covers it; shared equally by the outputs that switch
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
     - 3.32 %
     - ``sg13g2_inv_1``, 6.79 %
   * - slow_1p08V_125C
     - 2.62 %
     - ``sg13g2_inv_1``, 5.76 %

The limit is 10 %, and each median is taken over 6,240 table entries. The
figures come from the run named in :doc:`ci`, in which ``signoff run
signoff/kitref.toml`` ended with ``SIGNOFF PASS``.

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
     - failed ngspice logs and short transients, the leakage reader, the side
       state pick, and one kit inverter point at the product's time step
       against a 0.1 ps step (within 2 %)
   * - ``tests/test_characterise_second.py``
     - the disable delay and max_capacitance against separate ngspice runs
   * - ``tests/test_specify.py``
     - the specify writer, and that each Verilog delay is the typical
       table's entry at 0.0966 ns and 0.0234 pF

Characterisation time
---------------------

The time of each cell is the time its runs took, summed over the workers, in
the run named in :doc:`ci` (2 workers on 2 cores).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - typ_1p20V_25C (s)
     - slow_1p08V_125C (s)
   * - ``mufar_fa28_1``
     - 115
     - 120
   * - ``mufar_rmux4_1``
     - 307
     - 330
   * - ``sg13g2_inv_1``, kit check
     - 36
     - 29
   * - ``sg13g2_nand2_1``, kit check
     - 43
     - 40
   * - ``sg13g2_xnor2_1``, kit check
     - 92
     - 89
   * - ``sg13g2_mux2_1``, kit check
     - 127
     - 124

Most of the mux's time goes into the full walk of its 192 events at the four
corner points of the index.

``test_disable_releases_the_level_near_the_stated_time[0-cell_rise]`` is a listed miss (a strict ``xfail``) because a low level is released earlier than the disable table says, as described above.
