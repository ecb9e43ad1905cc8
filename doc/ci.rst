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
   template, writes their LEF, extracts them and four kit cells, characterises
   the drawn cells into ``build/lib``, runs the characteriser's check against
   the kit (``make kitref``), routes the demo block with its master, antenna
   and figure checks (``make block``), runs ``signoff run signoff/mufar.toml``,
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
     - 14 s (apt 2, tools 0, venv 12)
     - package installation and the pinned Python packages from PyPI
   * - layout of both cells
     - within the 2 min above
     - under 1 s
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
     - 2 s
     - ``signoff extract`` of both cells and the four kit cells
   * - characterisation
     - 12 min for the central six
     - 511 s (typical 240, slow 271)
     - both drawn cells at both corners on 2 workers
   * - kit check
     - none set
     - 347 s (typical 161, slow 176, signoff 10)
     - four kit cells at both corners on a 13 x 15 index, and
       ``signoff run signoff/kitref.toml``
   * - routed block
     - 5 min
     - 47 s (flow 15)
     - the flow from synthesis to the final GDS, then the master, antenna and
       figure checks (:doc:`block`)
   * - signoff run
     - 20 min, faults included
     - 55 s
     - the swing and carry benches alone will be 32 adder runs of about 23 s,
       6 min on 2 cores
   * - drc
     - part of the signoff run
     - 32 s
     - the kit's KLayout deck on both cells
   * - abutment
     - part of the signoff run
     - 26 s
     - every pair and flip of both cells with three kit cells
   * - logic
     - part of the signoff run
     - 38 s
     - ngspice on the extracted netlists against the Verilog models and the
       Liberty functions
   * - liberty
     - part of the signoff run
     - 1 s
     - OpenSTA and Yosys reading the Liberty files
   * - arcs
     - part of the signoff run
     - 43 s
     - fresh ngspice runs against the Liberty tables
   * - routed
     - part of the signoff run
     - 32 s
     - the kit's DRC deck and LVS on the routed block's GDS
   * - faults
     - part of the signoff run
     - 12 s
     - ``rmux4_select_data_swap`` in a copy of the project
   * - other checks
     - part of the signoff run
     - 1 s or less each
     - lock, lvs, pex, lef, original, rebuilt and spec
   * - unit tests
     - 2 min
     - 37 s
     - pytest on the project's own code and models
   * - total
     - 52 min, 60 min at most
     - 1014 s (16 min 54 s)
     - sizing is not in CI yet

With the two cells drawn so far and the routed block, 43 min 6 s of the
60 min are left. The design budgets 12 min for the characterisation of the
central six cells at both corners. The two drawn cells take 8 min 31 s of it,
most of it the routing mux, so the four cells still to come (three adders and
the latch) will not fit in the remaining 3 min 29 s at this rate. That is to be mended
when the next cell is characterised, for example by walking the mux's side
states at fewer corner points. The kit check has no budget of its own in the
design, and its 5 min come out of the margin.

The design also budgets 5 min for the characterisation of the later four
cells and 5 min for the sizing fixed-point check. Those steps join the table
when they join CI. The block baseline (``make block-baseline``) is not in CI.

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
     - ``signoff``
   * - unit tests
     - ``unit``
   * - total
     - ``total``

The times in the table come from one run of ``.ci/run`` in a fresh clone of
commit ``e37b1d0``, with an empty home folder and a read-only copy of the
project's shared folder beside the clone, pinned to two cores with
``taskset -c 0,1`` on 2026-12-22. The whole run took 1014 s and ended with
``SIGNOFF OPEN``, with the ``lock`` check passing, and the kit check's own run
ended with ``SIGNOFF PASS``. The unit tests gave 522 passed and 4 expected
failures. The areas on the cell pages (38.102 um2 and 52.618 um2) are the
``signoff`` figures of the same run. The characterisation and kit check rows
are the times that ``mufar.characterise`` printed for each corner.

The time of each sign-off check is the one that ``signoff`` prints on the
check's own line (``PASS  drc  N of M items passed, S s``). The checks run
side by side, so their times overlap and do not add up to the signoff run.
