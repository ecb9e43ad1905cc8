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
#. It runs ``make test``, which draws the three drawn cells, checks them
   against the row template, writes their LEF, extracts them and seven kit
   cells (the four of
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
     - 18 s (apt 3, tools 0, venv 15)
     - package installation and the pinned Python packages from PyPI
   * - layout of the drawn cells
     - within the 2 min above
     - 1 s
     - ``mufar_fa28_1``, ``mufar_rmux4_1`` and ``mufar_faserf_1``
   * - template check
     - none set
     - under 1 s
     - ``python -m mufar.template`` on the three layouts
   * - LEF
     - none set
     - 1 s
     - three LEF abstracts read back from the GDS
   * - extraction
     - 1 min
     - 2 s
     - ``signoff extract`` of the three cells and seven kit cells
   * - characterisation
     - 12 min for the central six, 200 s for the two drawn cells
     - 231 s (typical 118, slow 111)
     - the three drawn cells at both corners on 2 workers; fa28 and rmux4
       took 367 s of worker time, about 184 s on 2 workers
   * - kit check
     - 2 min
     - 135 s (typical 62, slow 61, signoff and the rest 12)
     - four kit cells at both corners on a 13 x 15 index, and ``signoff run
       signoff/kitref.toml``
   * - routed block
     - 5 min
     - 69 s (flow 24)
     - the flow from synthesis to the final GDS, then the master, antenna and
       figure checks (:doc:`block`)
   * - signoff run
     - 20 min, faults included
     - 456 s
     - every check below, side by side on 2 cores
   * - spec
     - part of the signoff run
     - 284 s
     - 24 bench runs: ``fa28``, ``faserf`` and ``rmux4`` at both corners and
       -40, 27, 125 and 150 C; the eight ``fa10`` points fail at once, since
       the cell has no layout
   * - faults
     - part of the signoff run
     - 172 s
     - ``rmux4_select_data_swap``, ``lifted_temperature_limit`` (a DC-only
       build step of 6 points and the six ``fa28`` runs of ``fa28_leak``) and
       ``lifted_temperature_limit_points`` (the same build step and a DC-only
       command on a clean and a faulted copy)
   * - drc
     - part of the signoff run
     - 34 s
     - the kit's KLayout deck on the three cells
   * - abutment
     - part of the signoff run
     - 71 s
     - every pair and flip of the three cells with three kit cells
   * - logic
     - part of the signoff run
     - 112 s
     - ngspice on the extracted netlists against the Verilog models and the
       Liberty functions
   * - liberty
     - part of the signoff run
     - 1 s
     - OpenSTA and Yosys reading the Liberty files
   * - arcs
     - part of the signoff run
     - 188 s
     - fresh ngspice runs against the Liberty tables
   * - routed
     - part of the signoff run
     - 66 s
     - the kit's DRC deck and LVS on the routed block's GDS
   * - other checks
     - part of the signoff run
     - 2 s or less each
     - lock, lvs, pex, lef, original and rebuilt
   * - unit tests
     - 2 min
     - 163 s, over the target
     - pytest on the project's own code and models. The unit tests miss
       their target: in a ``pytest --durations=15`` run on the same clone on
       2 cores (176 s), the second run of the SERF's steep entry at a 0.1 ps
       step took 68 s and the bench's fine-step carry 17 s
   * - total
     - 54 min, 60 min at most
     - 1078 s (18 min)
     - sizing is not in CI yet

Each bench run prints its own time. In the clean-clone run of ``ef20984``, on
one core each:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Bench
     - Point
     - DC-only deck (s)
     - Walk (s)
   * - ``fa28``
     - tt, -40 / 27 / 125 / 150 C
     - 1.8 / 1.3 / 1.2 / 1.2
     - 23.4 / 24.3 / 24.0 / 24.9
   * - ``fa28``
     - ss, -40 / 27 / 125 / 150 C
     - 2.6 / 1.6 / 1.4 / 1.2
     - 28.0 / 24.4 / 26.6 / 22.1
   * - ``faserf``
     - tt, -40 / 27 / 125 / 150 C
     - 0.9 / 0.8 / 0.8 / 0.8
     - 11.6 / 11.0 / 10.3 / 12.1
   * - ``faserf``
     - ss, -40 / 27 / 125 / 150 C
     - 0.9 / 0.7 / 0.8 / 0.8
     - 10.7 / 11.6 / 11.0 / 16.0
   * - ``rmux4``
     - tt, -40 / 27 / 125 / 150 C
     - 7.6 / 3.3 / 2.7 / 1.9
     - 14.2 / 16.1 / 13.4 / 15.0
   * - ``rmux4``
     - ss, -40 / 27 / 125 / 150 C
     - 1.9 / 4.6 / 2.2 / 2.3
     - 13.8 / 12.4 / 12.1 / 14.6

The 24 runs take 449 s of one core: 210 s for ``fa28``, 101 s for
``faserf`` and 138 s for ``rmux4``. The fault's six ``fa28`` runs take about
150 s more. An ``fa28`` run costs about 26 s and a ``faserf`` run about 13 s,
which has 10 devices against 28, so the 32 runs of the four adders will take
about 6 min of one core, about 3 min of the 20 min of the signoff run on
2 cores.

Characterisation budget
~~~~~~~~~~~~~~~~~~~~~~~

The times below are those that ``mufar.characterise`` printed in the
clean-clone run of ``ef20984`` (``HOME=$(mktemp -d) CI=true taskset -c 0,1
bash .ci/run``, 2026-12-23). Each cell's time is its worker time, summed over
the two workers.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Step
     - Target
     - typ_1p20V_25C
     - slow_1p08V_125C
     - Both, on 2 cores
   * - the three drawn cells
     - 200 s for fa28 and rmux4
     - 118 s
     - 111 s
     - 231 s (``step characterise``)
   * - ``mufar_fa28_1``, worker time
     -
     - 90 s
     - 81 s
     -
   * - ``mufar_rmux4_1``, worker time
     -
     - 100 s
     - 96 s
     -
   * - ``mufar_faserf_1``, worker time
     -
     - 22 s
     - 25 s (8 extra runs)
     -
   * - kit check, four kit cells, 13 x 15
     - 120 s
     - 62 s
     - 61 s
     - 135 s with the signoff run (``step kitref``)

``mufar_fa28_1`` and ``mufar_rmux4_1`` took 367 s of worker time, about
184 s on 2 workers, within their 200 s. The kit check took 135 s, over its
120 s. The same cells took 16 to 29 % longer than in the run of ``9b41331``
(fa28 148 s and rmux4 152 s of worker time, kit check 114 s), which ran on
another machine. The
``mufar_faserf_1`` runs are short, because its 10 devices take about half the
time points of ``mufar_fa28_1``. Its 8 extra runs at the slow corner are 8 points
where some steps of the first walk ended within 1.5 times their settle time,
so the point ran once more on the measured settle times, as the
characteriser's rule says (:doc:`characterisation`).

In the run of ``ff3218b`` the two cells took 468 s and the kit check 259 s.
Three changes brought the time down. First, ngspice's truncation-error control
now sets the step under a ``chgtol`` that sees femtofarad nodes, with
trapezoidal integration, in place of a fixed share of the expected edge.
Second, crossings are read on a cubic, so looser tolerances hold the bound.
Third, each slew row runs in one ngspice process, which saves about a quarter
of a second of model loading at every point but the corner points. That
saving is most of the kit check's, because a whole walk of the kit inverter is
shorter than the loading. The rule and
its study are in :doc:`characterisation`. The run was the only load on the
machine. Trial runs beside the step study on the other six cores read the
crossings more slowly than the product does now. In those runs the same
characterisation took 200 s at this rule, and the kit check 151 s at a rule
with about a fifth more time points. So a loaded machine can miss both
targets.

Projection for ten cells
~~~~~~~~~~~~~~~~~~~~~~~~

The projection scales the worker time of each drawn cell in the run of
``ef20984`` by the events and points that each later cell will walk, at both
corners, and divides by the 2 workers. The time points that ngspice took
stand for the work. In the run of ``9b41331``, ``mufar_rmux4_1`` took 62,245
of its 374,245 time points (17 %) at the four corner points, where it walks
its 80 events, and the same share of its worker time is taken here.

.. list-table::
   :header-rows: 1
   :widths: 26 30 22 22

   * - Cells
     - Basis
     - Projected on 2 cores
     - Target
   * - ``mufar_fa28_1``, ``mufar_fa10_1``, ``mufar_fatg_1``
     - 24 events each, as ``mufar_fa28_1`` (171 s of worker time)
     - 4.3 min
     - part of 12 min
   * - ``mufar_faserf_1``
     - measured, 47 s of worker time
     - 0.4 min
     - part of 12 min
   * - ``mufar_cfglat_1``
     - taken as one adder, before its setup and hold search is written
     - 1.4 min
     - part of 12 min
   * - ``mufar_rmux4_1``
     - measured, 196 s of worker time
     - 1.6 min
     - part of 12 min
   * - central six
     -
     - 7.7 min
     - 12 min
   * - ``mufar_rmux8_1``
     - 2,080 events at the corner points by the present side-state rule,
       26 times those of ``mufar_rmux4_1`` (33 s of its worker time), and
       twice its other points (163 s)
     - 9.9 min
     - part of 5 min
   * - ``mufar_rbuf_2``, ``mufar_rbuf_4``, ``mufar_ccsel_1``
     - 2, 2 and about 12 events, as the kit's inverter and mux in the kit
       check (10 s and 126 s of worker time on 195 points) on 49 points
     - 0.3 min
     - part of 5 min
   * - later four
     -
     - 10.2 min
     - 5 min

The central six fit within their 12 min with 4.3 min to spare. The later four
are over by about 5.2 min, all of it ``mufar_rmux8_1``, whose data arcs would
be walked over 128 levels of the other data inputs at the corner points.
Before that cell is characterised, its side-state rule has to be narrowed,
for example to the other data inputs all low and all high. The walk study in
:doc:`characterisation` finds that the other data levels move the kept
figures of ``mufar_rmux4_1`` by at most 0.01 of the bound.

The design also budgets 5 min for the sizing fixed-point check. That step
joins the table when it joins CI. The study (``make study``) and the block
baseline (``make block-baseline``) are not in CI.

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

The times in the step table, the bench table and the characterisation budget
come from one run of ``.ci/run`` in a fresh clone of commit ``ef20984``, with
an empty home folder and a read-only copy of the project's shared folder
beside the clone, pinned to two cores with ``taskset -c 0,1`` on 2026-12-23,
with no other run on the machine. The whole run took 1078 s and ended with
``SIGNOFF OPEN``, with the ``lock`` check passing and the three faults
caught, and the kit check's own run ended with ``SIGNOFF PASS``. The unit
tests gave 882 passed and 7 expected failures. The characterisation and kit
check rows are the times that ``mufar.characterise`` printed for each corner.
After ``ef20984``, documents, two pending rows, and the way
the characteriser reads a cell's notes and steep listings changed. The
clean-clone run of ``37ade85``, made the same way, passed in 1035 s with the
same verdict, and its unit tests gave 885 passed and 7 expected failures.

The time of each sign-off check is the one that ``signoff`` prints on the
check's own line (``PASS  drc  N of M items passed, S s``). The checks run
side by side, so their times overlap and do not add up to the signoff run.
