Benches and measurements
========================

Every cell is judged by its own bench on the netlist that ``signoff extract``
writes, at both corners (tt at 1.2 V, ss at 1.08 V) and at -40, 27 and 125 C,
with a 150 C point that is printed and binds nothing. The benches are written
by one deck writer, ``mufar/bench``, and ``signoff run`` executes them as
``[[bench]]`` entries of ``signoff/mufar.toml``:

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - Bench
     - Cell
     - Rows
   * - ``fa28``
     - ``mufar_fa28_1``
     - ``fa28_high``, ``fa28_low``, their 150 C twins, ``fa28_carry``,
       ``fa28_leak``
   * - ``rmux4``
     - ``mufar_rmux4_1``
     - ``rmux4_high``, ``rmux4_low``, their 150 C twins
   * - ``fa10``
     - ``mufar_fa10_1``
     - ``fa10_high``, ``fa10_low``, their 150 C twins, ``fa10_carry``,
       ``fa10_leak``
   * - ``faserf``
     - ``mufar_faserf_1``
     - ``faserf_high``, ``faserf_low``, their 150 C twins,
       ``faserf_carry``, ``faserf_leak``

The ``fa10`` and ``faserf`` benches have no ``[[bench]]`` entry yet, because
their cells are not drawn and have no extracted netlist. Until then they run
on the schematics, in the study of :doc:`cells`.

For each corner and temperature, ``signoff`` runs the entry's command,
``python -m mufar.bench run NAME``, in a folder of its own. The command reads
the models, temperature and supply from ``$SIGNOFF_HEADER`` and the extracted
cells from ``$SIGNOFF_NETLIST``, writes two decks into ``$SIGNOFF_DIR``, runs
each in ngspice on one thread, and prints every figure as ``name = number``. It
exits with 1 when a simulation fails. A figure that cannot be measured, such
as a delay whose output never crosses 50 %, is printed as a count or a failing
value and never voids the run.

The circuit
-----------

Both decks hold the same circuit:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - What it is
   * - Cell under test
     - the extracted cell on its own supply ``VDUT``
   * - Input drivers
     - one extracted ``sg13g2_buf_1`` on each input, on the supply ``VDRV``,
       fed by an ideal source with 50 ps ramps, so that the input load of a
       pass-transistor cell counts
   * - Twin drivers
     - a second ``sg13g2_buf_1`` on each ideal source with nothing on its
       output, on the supply ``VTWIN``
   * - Adder loads
     - CO drives the CI of one adder of the same kind, and S drives the A
       inputs of two, on the supply ``VLOAD``
   * - Routing mux load
     - Z drives the A input of one ``mufar_fa28_1`` until ``mufar_rbuf_2``
       exists
   * - Other load inputs
     - tied to VSS, and the loads' outputs are left open

The transient deck walks the inputs through a fixed sequence with 5 ns between
edges, with gear integration, a largest time step of 20 ps and ``reltol`` of
1e-4. The bench checks that the transient reached its stop time. With the
default ``reltol`` of 1e-3, the ``rmux4`` walk stopped with ``Timestep too
small`` at ss and -40 C, 126 ns into the walk, where three data inputs fall
together behind an enabled gate. The tighter tolerance runs it through, at
about a fifth more time for the adder walk: the ``fa28`` walk at tt and 27 C
took 23 s against 19 s on one core in two runs of the same deck on
2026-12-22, one at each tolerance.

The DC-only deck has the same drivers and loads and no transient. It sets each
input state in turn with ``alter`` and takes an operating point. The
lifted-limit fault and the study reuse it.

Walks
-----

An adder bench walks all 56 ordered pairs of its eight input states in one
transient, as a closed Eulerian walk from state 000 that takes the neighbours
of each state in order. The walk is 280 ns long.

The ``rmux4`` bench starts with S0 high and D0 high, turns S0 off so that Z
holds its high level, and then, for each select Sk in turn:

#. raises Sk with Dk low and the other data inputs high (Sk to Z, falling),
#. raises Dk (Dk to Z, rising), then lowers the other data inputs,
#. lowers Dk (Dk to Z, falling), then raises the other data inputs,
#. turns Sk off, raises Dk, and turns Sk on again (Sk to Z, rising),
#. turns Sk off and lowers the next data input.

So every one-hot select is held with its data input at both levels against the
other data inputs at both levels, and Z floats in the all-off state between
them. The walk is 41 steps long. Two selects high are outside the cell's legal
inputs and are never driven.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Definition
   * - ``high_pct``
     - the lowest level, in % of VDD, of any output that should be high,
       over the DC operating point of every input state and the level at the
       end of every transition step. The worse of the two counts.
   * - ``low_pct``
     - 100 minus the highest such level of any output that should be low
   * - ``high_<out>_pct`` and ``low_<out>_pct``
     - the same two figures for one output alone (``high_s_pct``,
       ``low_co_pct`` and so on)
   * - ``unsettled``
     - the number of steps that end with an output more than 1 % of VDD from
       the DC level of the state
   * - ``delay_<in>_<out>_<edge>_ps``
     - 50 % of the input at the cell pin to the last 50 % crossing of the
       output within the step, worst over the side states, for every input,
       output and output edge. Only steps in which one input moves give arc
       delays. An edge that does not cross gives 1e6.
   * - ``carry_ps``
     - the worst of the CI to CO delays, or 1e6 when an expected CI to CO
       edge never crosses 50 %
   * - ``sum_ps``
     - the worst delay of any arc into S
   * - ``uncrossed``
     - the number of expected output edges, over every step, that never
       cross 50 % within their step
   * - ``energy_fj``
     - the energy of ``VDUT`` over the whole walk, plus that of ``VDRV`` less
       that of ``VTWIN``, divided by the number of steps
   * - ``settle_nw`` and ``settle_worst_nw``
     - the power of ``VDUT`` averaged over the last 100 ps of each step, mean
       and worst over the walk
   * - ``leak_nw`` and ``leak_worst_nw``
     - the static power of ``VDUT`` plus ``VDRV`` less ``VTWIN`` at the DC
       operating point of each input state, mean and worst over the states

A floating output (Z with every select low) is not judged. An enabling step
expects an edge when Z last held the other level.

Why the step end counts
~~~~~~~~~~~~~~~~~~~~~~~

A threshold-degraded node creeps long after any practical step. Its DC level
alone overstates what the next stage sees within one step, so a swing taken
only from DC points can pass a cell whose output, in use, stops far short of
the rail. The bench therefore takes both and keeps the worse.

Why a missing edge fails carry_ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An edge that never crosses 50 % has no delay. Leaving it out of the worst case
would let the other edges pass the carry row while the carry does not switch.

Why the drivers' supply counts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The integral of voltage times current at an input pin returns on the falling
edge what it took on the rising one, so over a closed walk it sums to almost
zero although the driver's supply paid C V\ :sup:`2` a cycle. The energy that
the drivers draw from their own supply, less the same drivers unloaded, is
what a cell costs the stage before it. The same holds for leakage, because the
off devices of a pass-transistor cell can leak from one input into another
without touching the cell's own supply.

Why settle_nw is printed
~~~~~~~~~~~~~~~~~~~~~~~~

An output that approaches its rail through a device in weak inversion draws a
current that falls off slowly, so the supply power at the end of a 5 ns step
stays above the DC leakage. In the study run of ``mufar_fa28_1`` at tt and
27 C, ``settle_nw`` is 7.6 nW against a ``leak_nw`` of 0.16 nW (see
:doc:`comparison`). The figure is reported for the study and binds nothing.

Running a bench yourself
------------------------

``signoff sim signoff/mufar.toml fa28 --corner typ_1p20V_25C --at temp=27``
prints every figure of one run. Outside ``signoff``, the same deck writer runs
with its own header (the kit's ``cornerMOSlv.lib`` section of the corner, the
temperature and ``vdd``) and the netlists in ``build/extracted``:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - What it does
   * - ``make study``
     - ``fa28`` and the kit's adder at both corners and -40, 27, 125 and
       150 C, into ``build/study/study.json`` and the table of
       :doc:`comparison`
   * - ``make schematic-study``
     - the ``fa10`` and ``faserf`` benches on the schematics of the thesis
       adders and their variants, into ``tests/cases/schematic/study.json``
       and the table of :doc:`cells`
   * - ``python -m mufar.bench lift --row fa28_leak --name fa28``
     - the lifted-limit fault's build step (see below)
   * - ``python -m mufar.bench leak-check --row fa28_leak --name fa28``
     - the DC-only leakage at every binding point of the row, against its
       limit

A bench can also run a variant, which is a subcircuit with the cell's ports
in another netlist file, such as a schematic. The variant then takes the
cell's place under test and in every load that is the cell, and its loads'
other inputs are tied low as the cell's would be. ``make schematic-study``
runs its variants this way with the extracted driver.

What the figures leave out
--------------------------

- An output edge that stops short of 50 % leaves the output on the wrong side
  for the next step. If that step expects the opposite edge, it counts as
  uncrossed as well, so ``uncrossed`` can count one stall twice.
- A step in which two or three inputs move counts toward ``uncrossed``, but
  gives no arc delay. ``carry_ps`` is therefore taken only from the steps in
  which CI alone moves (four of the 56).
- ``energy_fj`` counts as the cell's the extra short-circuit energy that a
  loaded driver draws against its unloaded twin. On a 20 fF input that is
  about 0.3 fJ an edge, 3.3 % of C V\ :sup:`2`, in
  ``test_energy_of_known_capacitor``.
- ``unsettled`` looks at the outputs only. A slow inner node shows in
  ``settle_nw``.
- At the 20 ps largest step, the CI to CO rise of ``mufar_fa28_1`` at tt and
  27 C comes out 1.75 ps (1.0 %) slower than at 1 ps, and the fall 0.26 %
  slower, in ``test_carry_delay_against_fine_step``.

Tests
-----

``make test`` runs the bench's own tests after the signoff run:

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - File
     - What it checks
   * - ``tests/test_bench_figures.py``
     - The figures on made-up waveforms: levels 1 mV either side of the 95 %
       line, a carry edge 1 mV either side of 50 %, the worst delay, lowest
       high, highest low (of all outputs and of each) and worst leakage point
       with unequal values in both orders, the three outcomes of ``leak-check``, the lift of one row's
       limit, the walks, and missing, cut-short or garbled waveforms, raw
       files, logs and limits files (a kit named ``nokit`` among them), each
       of which must fail
   * - ``tests/test_bench_second.py``
     - Each kind of figure against a second simulation or a hand
       calculation: energy into a known capacitor against C V\ :sup:`2`,
       leakage of two states against ideal sources, the carry delay against
       a run at a 1 ps step, the swing against hand-written operating
       points, a slowly settling pass node, and the study's leakage against
       the signoff run's
   * - ``tests/test_bench_schematic.py``
     - The schematic study: the variant netlists, each garbled in seven
       ways that must fail, a missing netlist, driver or results entry, a
       failed run written as failed, the committed table against the one
       generated from the committed results, the results against the SHA-256
       of each variant netlist, and the study's lowest CO high
       of ``mufar_faserf_1`` at tt and 27 C against a deck written in the
       test with the same drivers and loads
   * - ``tests/test_bench_kitnet.py``
     - The kit adder's netlist converter, and the converted adder's eight
       DC states in ngspice

The lifted-limit fault
----------------------

``lifted_temperature_limit`` checks that the leakage row binds at every
corner and temperature on its own. Its build step measures ``fa28.leak_nw``
afresh at the six binding points with the DC-only deck and writes the
``fa28_leak`` limit 1 % below the worst point's value into the copy's
``signoff/mufar.limits.toml``. Then ``spec:fa28_leak`` must fail.
``lifted_temperature_limit_points`` has the same build step and runs
``leak-check``, which exits with 1 when any point is over the limit and prints
``exactly one point over the fa28_leak limit`` only when exactly one is. The
leakage row carries this fault because its points lie far apart, while the
swing of a restored output differs between points by microvolts. In the
clean-clone CI run named in :doc:`ci`, the build step measured 4.16 nW at tt
and 125 C, 0.48 nW at ss and 125 C and under 0.2 nW at every other point,
wrote a limit of 4.1209 nW, and ``spec:fa28_leak`` failed at tt and 125 C
alone.
