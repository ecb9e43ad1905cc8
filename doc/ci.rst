Continuous integration
======================

CI runs ``.ci/run`` in a fresh clone with an empty home folder. You can run it
the same way on your own machine:

.. code-block:: sh

   HOME=$(mktemp -d) bash .ci/run

The script changes to the repository root and works through these steps:

#. It installs make, Python 3.11 with its ``venv`` module, git, rsync, time
   and util-linux with ``apt-get``. On a machine without ``apt-get`` the step
   is skipped with a note.
#. It checks that ``signoff``, ``iverilog``, ``ngspice``, ``python3.11``,
   ``openroad``, ``yosys`` and ``klayout`` are on ``PATH``, that the kit is in
   ``$PDK_ROOT/ihp-sg13g2`` and that OpenROAD-flow-scripts with its
   ``ihp-sg13g2`` platform is in ``$FLOW_HOME``, and fails if one is missing.
   ``$PDK_ROOT`` defaults to ``/opt/pdk`` and ``$FLOW_HOME`` to
   ``/opt/orfs/flow``.
#. It creates the virtual environment with
   ``make env PYTHON_BASE=python3.11``.
#. It runs ``make test``, which draws both cells, checks them against the row
   template, writes their LEF, extracts them and seven kit cells (the four of
   the kit check, the benches' input driver and the cells of the kit's
   adder), characterises the drawn cells into ``build/lib``, runs the
   characteriser's check against the kit (``make kitref``), routes the demo
   block with its master, antenna and figure checks (``make block``), runs
   ``signoff run signoff/mufar.toml`` with the cells' benches and the faults,
   prints ``signoff/pending`` and runs the unit tests.

pip keeps no cache, and every other cache goes to ``build/ci/cache``, so
nothing in the home folder is read or written. The script ends with the exit
code of ``make test``.

The sign-off verdict decides the run. ``SIGNOFF PASS`` and ``SIGNOFF OPEN``
both exit with 0, so ``make test`` goes on to the unit tests and CI passes if
they pass. Note that only ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` only
means that every failing item stands on ``signoff/pending``, which is why the
list is printed after the run. ``SIGNOFF FAIL`` (exit 1) and ``SIGNOFF ERROR``
(exit 2) stop ``make test`` and fail CI. A check that cannot run fails, so a
missing tool or file never passes. Every run of ``signoff run`` first empties
``build/signoff/mufar`` and then writes its full report there as
``report.json``.

Step times
----------

CI must finish within 60 minutes on a machine with 2 cores. A run that takes
more than 55 minutes is a fault of the design and is mended before the next
cell is added. The targets below are those of the design, and each time is
measured again whenever a change touches its step. The measured column comes
from the run named under "Reading the times".

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 42

   * - Step
     - Target
     - Measured on 2 cores
     - Basis
   * - apt and venv
     - 2 min, with the layout
     - 21 s (apt 4, tools 0, venv 17)
     - package installation and the pinned Python packages from PyPI
   * - layout of both cells
     - within the 2 min above
     - 1 s
     - ``mufar_fa28_1`` and ``mufar_rmux4_1``
   * - template check
     - none set
     - under 1 s
     - ``python -m mufar.template`` on both layouts
   * - LEF
     - none set
     - under 1 s
     - two LEF abstracts read back from the GDS
   * - extraction
     - 1 min
     - 3 s
     - ``signoff extract`` of both cells and seven kit cells
   * - characterisation
     - 12 min for the central six, 200 s for the two drawn cells
     - 476 s (typical 234, slow 242); 468 s in the run of ``ff3218b``, see
       the budget below
     - both drawn cells at both corners on 2 workers
   * - kit check
     - 2 min
     - 330 s (typical 169, slow 152, signoff 9); 259 s in the run of
       ``ff3218b``, see the budget below
     - four kit cells at both corners on a 13 x 15 index, and
       ``signoff run signoff/kitref.toml``
   * - routed block
     - 5 min
     - 53 s (flow 17)
     - the flow from synthesis to the final GDS, then the master, antenna and
       figure checks (:doc:`block`)
   * - signoff run
     - 20 min, faults included
     - 391 s
     - every check below, side by side on 2 cores
   * - spec
     - part of the signoff run
     - 222 s
     - 16 bench runs: ``fa28`` and ``rmux4`` at both corners and -40, 27,
       125 and 150 C (see the table below)
   * - faults
     - part of the signoff run
     - 168 s
     - ``rmux4_select_data_swap``, ``lifted_temperature_limit`` (a DC-only
       build step of 6 points and the six ``fa28`` runs of ``fa28_leak``)
       and ``lifted_temperature_limit_points`` (the same build step and a
       DC-only command on a clean and a faulted copy)
   * - drc
     - part of the signoff run
     - 18 s
     - the kit's KLayout deck on both cells
   * - abutment
     - part of the signoff run
     - 26 s
     - every pair and flip of both cells with three kit cells
   * - logic
     - part of the signoff run
     - 100 s
     - ngspice on the extracted netlists against the Verilog models and the
       Liberty functions
   * - liberty
     - part of the signoff run
     - 1 s
     - OpenSTA and Yosys reading the Liberty files
   * - arcs
     - part of the signoff run
     - 140 s
     - fresh ngspice runs against the Liberty tables
   * - routed
     - part of the signoff run
     - 30 s
     - the kit's DRC deck and LVS on the routed block's GDS
   * - other checks
     - part of the signoff run
     - 1 s or less each
     - lock, lvs, pex, lef, original and rebuilt
   * - unit tests
     - 2 min
     - 76 s
     - pytest on the project's own code and models, 33 s of it the bench's
       second simulations
   * - total
     - 54 min, 60 min at most
     - 1351 s (22 min 31 s)
     - sizing is not in CI yet

Each bench run prints its own time. In the same run, on one core each:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Bench
     - Point
     - DC-only deck (s)
     - Walk (s)
   * - ``fa28``
     - tt, -40 / 27 / 125 / 150 C
     - 1.4 / 1.3 / 1.2 / 1.3
     - 23.7 / 22.0 / 23.8 / 22.4
   * - ``fa28``
     - ss, -40 / 27 / 125 / 150 C
     - 1.3 / 1.5 / 1.7 / 1.4
     - 25.1 / 28.4 / 26.9 / 22.8
   * - ``rmux4``
     - tt, -40 / 27 / 125 / 150 C
     - 4.1 / 2.4 / 2.7 / 2.1
     - 13.0 / 13.8 / 14.5 / 14.0
   * - ``rmux4``
     - ss, -40 / 27 / 125 / 150 C
     - 1.7 / 5.2 / 2.3 / 2.7
     - 13.6 / 13.3 / 14.1 / 14.0

The 16 runs take 340 s of one core, and the fault's six ``fa28`` runs about
150 s more. An adder bench run costs about 25 s, as the design assumed, so
the 32 adder runs of four adders will take about 7 min of the 20 min of the
signoff run on 2 cores.

Characterisation budget
~~~~~~~~~~~~~~~~~~~~~~~

The characterisation and the kit check do not meet their targets yet. The
times below are those that ``mufar.characterise`` printed in the clean-clone
run of ``ff3218b`` (``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash
.ci/run``, 2026-12-23). Each cell's time is its worker time, summed over the
two workers.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Step
     - Target
     - typ_1p20V_25C
     - slow_1p08V_125C
     - Both, on 2 cores
   * - ``mufar_fa28_1`` and ``mufar_rmux4_1``
     - 200 s
     - 209 s
     - 259 s
     - 468 s (``step characterise``)
   * - ``mufar_fa28_1``, worker time
     -
     - 137 s
     - 197 s
     -
   * - ``mufar_rmux4_1``, worker time
     -
     - 258 s
     - 295 s
     -
   * - kit check, four kit cells, 13 x 15
     - 120 s
     - 115 s
     - 134 s
     - 259 s with the signoff run (``step kitref``)

A first version of this change, with a largest step of up to 100 ps, took
250 s of one worker for both cells at the typical corner. The step study then
showed that a largest step of 50 ps or more misses energies at 0.3 pF and the
disable edges of the routing mux, so the rule that holds them (25 ps at the
largest loads, and breakpoints 0.8 ps apart around each measured disable)
costs about as much as the steps that end at settling and the shorter walk
save. The two cells take 468 s against the 476 s of the run of ``b794516``,
so the characterisation is 268 s over its 200 s target, and the kit check
139 s over its 120 s. Most of the routing mux's time goes into the
breakpoints around its disables, and most of the adder's into the 25 ps step
over the tails at the two largest loads.

Projection for ten cells
~~~~~~~~~~~~~~~~~~~~~~~~

The projection scales the worker time of each drawn cell in that run by the
events and points that each later cell will walk, at both corners, and
divides by the 2 workers.

.. list-table::
   :header-rows: 1
   :widths: 26 30 22 22

   * - Cells
     - Basis
     - Projected on 2 cores
     - Target
   * - ``mufar_fa28_1``, ``mufar_fa10_1``, ``mufar_faserf_1``,
       ``mufar_fatg_1``
     - 24 events each, as ``mufar_fa28_1`` (334 s of worker time)
     - 11.1 min
     - part of 12 min
   * - ``mufar_cfglat_1``
     - taken as one adder, before its setup and hold search is written
     - 2.8 min
     - part of 12 min
   * - ``mufar_rmux4_1``
     - 80 events at the corner points (553 s of worker time)
     - 4.6 min
     - part of 12 min
   * - central six
     -
     - 18.5 min
     - 12 min
   * - ``mufar_rmux8_1``
     - 2,080 events at the corner points by the present side-state rule,
       26 times those of ``mufar_rmux4_1``, whose corner points are 15 % of
       its time, and twice its other points
     - 25.8 min
     - part of 5 min
   * - ``mufar_rbuf_2``, ``mufar_rbuf_4``, ``mufar_ccsel_1``
     - 2, 2 and about 12 events, as the kit's inverter and mux in the kit
       check on 49 points
     - 0.7 min
     - part of 5 min
   * - later four
     -
     - 26.5 min
     - 5 min

The projection does not fit. The central six are over by about 6.5 min,
mostly the three adders still to come at the present cost of
``mufar_fa28_1``, and the later four by about 21.5 min, nearly all of it
``mufar_rmux8_1``, whose data arcs would be walked over 128 levels of the
other data inputs. Before the next cell is characterised, the largest step has
to follow the edges that each point measures instead of a cap, the
breakpoints around a disable have to follow the inner node's own edge, and
the routing muxes need a narrower side-state rule (for example, the other data
inputs all low and all high).

The design also budgets 5 min for the characterisation of the later four
cells and 5 min for the sizing fixed-point check. Those steps join the table
when they join CI. The study (``make study``) and the block baseline
(``make block-baseline``) are not in CI.

Reading the times
-----------------

``.ci/run`` prints ``step NAME: N s`` after each step, using the wall clock,
and a summary of every step at the end. The steps of ``make test`` are named
after its make targets. The rows of the table are read from them as follows:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Steps
   * - apt and venv
     - ``apt``, ``tools`` and ``venv`` together
   * - layout of both cells
     - ``cells``
   * - template check
     - ``template``
   * - LEF
     - ``lef``
   * - extraction
     - ``extract``
   * - characterisation
     - ``characterise``
   * - kit check
     - ``kitref``
   * - routed block
     - ``block``; the flow's part is the total of the flow's own table at the
       end of ``build/block/flow.log``
   * - signoff run
     - ``signoff``; the time of each check is the one that ``signoff`` prints
       on the check's own line
   * - bench runs
     - the line ``bench NAME: dc N s, transient N s`` of each run's
       ``command.log`` in ``build/signoff/mufar/spec``
   * - unit tests
     - ``unit``
   * - total
     - ``total``

The times in the table come from one run of ``.ci/run`` in a fresh clone of
commit ``b794516``, with an empty home folder and a read-only copy of the
project's shared folder beside the clone, pinned to two cores with
``taskset -c 0,1`` on 2026-12-23. The whole run took 1351 s and ended with
``SIGNOFF OPEN``, with the ``lock`` check passing and the three faults caught,
and the kit check's own run ended with ``SIGNOFF PASS``. The unit tests gave
587 passed and 4 expected failures. The areas on the cell pages (38.102 um2
and 52.618 um2) and the bench figures on the cell pages are the ``signoff``
figures of the same run. The characterisation and kit check rows are the times
that ``mufar.characterise`` printed for each corner.

The characterisation budget above comes from a later run of ``.ci/run`` in a
fresh clone of commit ``ff3218b``, made the same way on 2026-12-23. It took
1229 s in all and ended with ``SIGNOFF OPEN``, with the ``lock`` check passing
and the three faults caught, the kit check's own run ended with ``SIGNOFF
PASS``, and the unit tests gave 657 passed and 9 expected failures.

The time of each sign-off check is the one that ``signoff`` prints on the
check's own line (``PASS  drc  N of M items passed, S s``). The checks run
side by side, so their times overlap and do not add up to the signoff run.
