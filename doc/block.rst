Routed block
============

The demo block places and routes the drawn Mufar cells with OpenROAD in a real
block, on the ``ihp-sg13g2`` platform of OpenROAD-flow-scripts, under the
platform's own power grid. Some faults of a row cell show only there (a cell
via under a power-grid via stack, an NWell edge that differs from the kit's in
a shared row), so every drawn cell joins the block in the work that draws it.

The block is a 4-bit ripple carry chain fed and read by a configured switch
box. Its source is structural Verilog, ``block/mufar_block.v``:

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Instances
     - Cell
     - Use
   * - ``bit_0``, ``bit_1``, ``bit_3``
     - ``mufar_fa28_1``
     - the carry chain, one bit each; each adder kind takes one bit when it
       is drawn
   * - ``bit_2``
     - ``mufar_faserf_1``
     - the chain's third bit
   * - ``mux_0`` to ``mux_3``
     - ``mufar_rmux4_1``
     - the switch box: ``mux_0`` picks the chain's carry in, ``mux_1`` the A
       input of bit 2, ``mux_2`` and ``mux_3`` route sums and the carry out to
       the outputs ``y``
   * - ``cfg_0_0`` to ``cfg_3_3``
     - ``sg13g2_dlhq_1``
     - configuration storage, four selects for each mux, written from
       ``cfg_d`` while ``cfg_we[k]`` is high, until ``mufar_cfglat_1`` exists
   * - ``zbuf_0`` to ``zbuf_3``
     - ``sg13g2_buf_1``
     - restoring buffers behind the muxes, until ``mufar_rbuf_2`` exists

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - ``a[3:0]``, ``b[3:0]``
     - input
     - adder operands (bit 2's A comes through ``mux_1``)
   * - ``ci``
     - input
     - carry in, through ``mux_0``
   * - ``x[3:0]``
     - input
     - routing tracks into the switch box
   * - ``cfg_d[3:0]``, ``cfg_we[3:0]``
     - input
     - configuration data and one write enable for each mux
   * - ``s[3:0]``, ``co``
     - output
     - sum and carry out of the chain
   * - ``y[1:0]``
     - output
     - outputs of ``mux_2`` and ``mux_3``

The block does not add correctly. Bit 3 reads the CO of ``mufar_faserf_1``
in bit 2 at the wrong level when bit 2's A B CI is 110 or 111, and at ss and
-40 C also when it is 010 or 100. In those vectors ``s[3]``, ``co`` and the
``y`` outputs routed from them are wrong, and ``s[2]`` is the SERF's
unrestored sum. The block shows the cells placed and routed, clean in DRC and
LVS, and not a working adder.

The kit-only baseline, ``block/kit_block.v``, is the same function as plain
RTL (latches, one-hot AND-OR muxes and ``+``), mapped onto ``sg13g2_stdcell``
by the same flow with the same die and constraints.

Building
--------

Run:

.. code-block:: sh

   make block             # the Mufar block, into build/block
   make block-carry       # its slow carry, after signoff run
   make block-baseline    # the kit-only baseline, into build/block-baseline
   make block-picture     # doc/block/mufar_block.png from build/block

``make`` runs ``block``, ``block-baseline`` and ``block-picture``.
``make test`` runs ``make block`` before ``signoff run`` and
``make block-carry`` after it. ``make block`` needs the cells' GDS and LEF (``make cells`` and
``make lef``, which it runs) and the committed Liberty in ``lib/``. It runs the
flow from synthesis to the final GDS with ``block/config.mk``, then:

#. copies ``6_final.odb``, ``.gds``, ``.v``, ``.sdc`` and ``.spef`` into
   ``build/block``;
#. runs the master check (``python -m mufar.masters``);
#. runs ``check_antennas`` on the routed database (``build/block/antennas.txt``);
#. times the carry chain with OpenSTA at both corners and checks each stage
   against the Liberty tables (``build/block/figures_<corner>.txt``, see
   Carry figure below).

The flow's own log is ``build/block/flow.log``, and its reports and pictures
are under ``build/block/flow``.

The flow settings of both blocks are in ``block/common.mk``:

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Variable
     - Value
     - Reason
   * - ``DIE_AREA``, ``CORE_AREA``
     - 110 x 110 um, core 20 to 90 um
     - room for the platform's power ring and TopMetal straps
   * - ``MAKE_TRACKS``
     - ``block/tracks.tcl``
     - tracks from the tech LEF; the platform's ``make_tracks.tcl`` swaps
       the Metal1 and Metal2 pitches, and Mufar pins sit on Metal2 tracks
       every 0.48 um
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``
     - the kit's decap cells break M1.b in its DRC deck
   * - ``PLACE_DENSITY``
     - 0.30
     - the block is small
   * - ``OR_SEED``
     - 1
     - a fixed placement seed

The Mufar block adds these in ``block/config.mk``:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Variable
     - Value
   * - ``ADDITIONAL_LEFS``, ``ADDITIONAL_GDS``
     - ``build/lef/<cell>.lef`` and ``build/gds/<cell>.gds`` of every drawn
       cell
   * - ``ADDITIONAL_TYP_LIBS``, ``ADDITIONAL_SLOW_LIBS``
     - ``lib/mufar_typ_1p20V_25C.lib`` and ``lib/mufar_slow_1p08V_125C.lib``
   * - ``PRE_FLOORPLAN_TCL``
     - ``block/protect.tcl``, which connects the supplies and then sets
       dont_touch on every Mufar instance and on the kit cells of the source
       netlist (``MUFAR_KEEP_INSTS``)
   * - ``PRE_GLOBAL_PLACE_SKIP_IO_TCL``
     - ``block/stripes.tcl``, which fixes the first instance of each Mufar
       cell under the first TopMetal1 stripe in the core, one row each around
       the middle

The constraints (``block/constraint.sdc``) time the data ports against a
virtual 4 ns clock with no input or output delay, a ``sg13g2_buf_1`` driving
every input and 5 fF on every output. Configuration is written while the
fabric is idle, so the paths from ``cfg_d`` and ``cfg_we`` are false paths and
the latch gates are not clocks.

Checks
------

The master check reads the routed database with ``openroad -python`` and fails
unless every instance of ``block/mufar_block.v`` is there under its own name
and master, every Mufar master has as many instances as in the netlist, every
drawn cell is used, and at least one instance of each Mufar cell lies under a
TopMetal1 stripe of VDD or VSS. It fails on a database that cannot be read or
whose dump does not parse. The flow may add its own kit buffers (the routed
block has four more ``sg13g2_buf_1`` than the netlist, two from synthesis for
the ``y`` assignments and two output buffers), which the check allows.

``signoff run`` then reads ``build/block/6_final.odb`` and ``6_final.gds`` in
its ``routed`` check. That check runs the kit's KLayout DRC deck on the whole
GDS and LVS of the GDS against the database, and checks that the block uses
every row cell as it is drawn now. The check stays open on
``signoff/pending`` until the block holds every cell of the library, with one
row for each cell that is not drawn yet. In the CI run named under Runs, LVS
matched 482 devices, the DRC deck found no violation, and the three drawn
cells passed as used as now drawn.

Carry figure
~~~~~~~~~~~~

``block/figures.tcl`` prints the cell area, the core area and utilisation,
OpenSTA's worst arrival from ``ci`` to ``co`` (``arrival_ps``, or ``none``)
and one path report for each edge at ``co``. ``python -m mufar.blockfigures``
counts the areas again from the LEF sizes and the core box, and checks every
stage of both reports against its Liberty table. It fails unless both
reports run CI to CO through every adder of ``BLOCK_CHAIN`` (``bit_0`` to
``bit_3``) in order, and ``arrival_ps`` is the greater of the two report
sums. The carry at the corner is that greater sum.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Comparison
     - Limit
   * - cell area, core area, utilisation
     - 0.01 um2 or 0.01 %
   * - stage delay against its table at the reported slew and load
     - 2 % of the table value, at least 1 ps
   * - ``arrival_ps`` against the greater report sum
     - 0.5 ps

OpenSTA times only the edges that the Liberty holds. Where a stage has no
table for one output edge (no timing group for that edge, a
``combinational_rise`` group alone, or a group without ``cell_fall``), it
drops that edge and reports the other, which is a smaller figure. Where a
chain adder has no CI to CO arc at all, it finds no path from ``ci`` to
``co``, and its worst path to ``co`` starts elsewhere (``x[2]`` through
``mux_1`` into the A of bit 2). So the check looks up both output edges of
every chain adder and every reported stage in the Liberty. If one is
missing, the carry is given as ``open`` with the stage and edge named, and
OpenSTA's figure is printed only as not being the carry. A missing report
with every arc present fails.

The slow Liberty is characterised at 125 C, which is not the slowest ss
point of every adder. The adders of ``BLOCK_BENCH_CARRY`` (now
``mufar_fa28_1`` and ``mufar_faserf_1``, whose slowest ss point is -40 C)
take their slow stage from
their bench instead. ``signoff run`` writes each bench figure at every point to
``build/signoff/mufar/spec/values.csv``, and ``make block-carry`` reads the
``carry_ps`` of each adder at process ss and -40, 27 and 125 C. Each such
stage of the slow reports is scaled by the bench's worst ss point over its
125 C point, so it keeps the block's own slew and load, and the carry line
names the temperature of that worst point. Where the bench missed a CI to CO
edge at some ss point (it prints ``carry_ps = 1e6`` and counts it in
``uncrossed``), the slow carry is ``open`` and names that point. A missing or
garbled values file, a missing point or a limits file without the row fails.
``make block`` prints the slow carry as ``after signoff`` for this reason.

Antennas
~~~~~~~~

The LEF writer gives every signal pin the gate area and diffusion area that
its net reaches in the GDS, as the kit does (``ANTENNAGATEAREA`` and
``ANTENNADIFFAREA`` on Metal1), so the flow's antenna check and repair see the
Mufar cells. ``block/antennas.tcl`` prints the ratios of ``carry[2]`` (into
``bit_2/CI``) and ``sel[4]`` (into ``mux_1/S0``) to show that the checker reads
them, and then checks every net. In the runs named under Runs, the check found
0 net and 0 pin violations in the Mufar block and in the kit block, and so did
the flow's own checks after global and detailed route. The routed item of
``signoff`` does not check antennas.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - Mufar, typical
     - Mufar, slow
     - Kit, typical
     - Kit, slow
   * - Cell area, um2 (fill left out)
     - 905.39
     - 905.39
     - 1310.00
     - 1310.00
   * - Core utilisation, %
     - 20.24
     - 20.24
     - 29.29
     - 29.29
   * - Carry chain, ``ci`` to ``co``, ps
     - open
     - open
     - 947.2
     - 1503.2

The core area of both blocks is 4472.50 um2 (69.60 by 64.26 um of rows).
The Mufar carry is open at both corners because bit 2 is now
``mufar_faserf_1``, whose Liberty holds no CI to CO arc: at neither corner
does the characteriser see CO cross 50 % of VDD on a CI edge
(:doc:`mufar_faserf_1`). So OpenSTA times no path from ``ci`` to ``co``, and
the figure check prints ``open`` and names both missing edges of ``bit_2``.
The slow column would also be open without that, because the SERF's bench
misses its CI to CO edge at ss and -40 C. The kit columns use the kit's
``typ_1p20V_25C`` and ``slow_1p08V_125C`` Liberty. Both blocks use a
``6_final.spef`` that the flow extracts with the platform's typical RC rules,
so the slow figures have typical wires.

Before bit 2 became the SERF adder, every bit was ``mufar_fa28_1``, and the
clean-clone CI run of commit ``54939ee`` gave a carry of 1494.2 ps at typical
and 2570.6 ps at slow, with the slow ``mufar_fa28_1`` stages scaled by 1.041,
its bench's carry at ss and -40 C (397.0 ps) over that at ss and 125 C
(381.3 ps). In that block the worst path was a rising carry from ``ci``
through ``mux_0`` and ``zbuf_0`` into the chain. Each of the first three
adders added 206 to 266 ps of CI to CO at typical and 342 to 444 ps at slow,
and the last bit, driving 30 fF (the wire to ``co`` and the D0 diffusion of
``mux_3``), added 469 ps and 780 ps. The adders still have the sizing loop's
starting widths, all 0.30 um. The kit block's mapping computes the carry in
two-level logic across the bits (``a22oi``, ``a221oi``, ``nor2``, ``o21ai``
and ``a21oi`` stages), which is faster than four ripple stages.

The Mufar block is 31 % smaller in cell area. About half of the difference is
port buffers. The flow buffered all 28 ports of the kit block with
``sg13g2_buf_1`` (203.21 um2, counted in its routed database). In the Mufar
block only the two ``y`` outputs got one, because every other port drives or
is driven by a dont-touch pin. Two of those buffers, behind ``ci`` and before
``co``, are on the kit block's carry path, about 80 ps each at typical.

Two limits of the rmux4 Liberty apply to the mux stage of the path
(:doc:`design_review`, C1 and C2). The Dk to Z table holds only for an ideal
ramp on Dk, so the stage behind a real driver is slower than the table
(33 to 45 % in the review's buf_1 chain), and OpenSTA adds Z's own 9.4 fF to
the net load of the Z table.

The block's routed GDS:

.. image:: block/mufar_block.png
   :width: 600

Using Mufar cells in your own design
------------------------------------

To use the cells in your own OpenROAD-flow-scripts design on ``ihp-sg13g2``,
build them once (``make cells lef``) and set these variables in your
``config.mk``:

.. code-block:: make

   MUFAR := /path/to/mufar
   MUFAR_CELLS := mufar_fa28_1 mufar_rmux4_1 mufar_faserf_1
   export ADDITIONAL_LEFS = $(foreach cell,$(MUFAR_CELLS),$(MUFAR)/build/lef/$(cell).lef)
   export ADDITIONAL_GDS = $(foreach cell,$(MUFAR_CELLS),$(MUFAR)/build/gds/$(cell).gds)
   export ADDITIONAL_TYP_LIBS = $(MUFAR)/lib/mufar_typ_1p20V_25C.lib
   export ADDITIONAL_SLOW_LIBS = $(MUFAR)/lib/mufar_slow_1p08V_125C.lib
   export MAKE_TRACKS = $(MUFAR)/block/tracks.tcl
   export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
   export PRE_FLOORPLAN_TCL = $(MUFAR)/block/protect.tcl
   export MUFAR_KEEP_INSTS = ^(cfg|zbuf)_[0-9_]+$$

Note these points:

- On this platform ``ADDITIONAL_LIBS`` alone never reaches the flow's Liberty
  list. Use ``ADDITIONAL_TYP_LIBS`` and ``ADDITIONAL_SLOW_LIBS``. Mufar has no
  fast-corner Liberty, so do not run the flow with a fast corner.
- Make the tracks from the tech LEF. With the platform's own tracks most of
  the cells' upright pins have no Via1 landing on a track.
- Fill with fill cells only. The kit's decap cells break M1.b in the kit's
  deck.
- Instantiate Mufar cells in structural Verilog. Synthesis keeps them as they
  are, since their Liberty makes them black boxes to Yosys.

Protect the cells from the repair steps. OpenROAD sees the four adders as
equivalent cells, so a timing repair can swap one adder kind for another or
resize it, and ``remove_buffers`` deletes the buffers behind the muxes.
``block/protect.tcl`` sets dont_touch on every instance of a ``mufar_*``
master and on every instance whose name matches ``MUFAR_KEEP_INSTS``, which
names the kit cells of your netlist that must stay (your configuration
latches and routing buffers). It connects VDD and VSS first, because
``global_connect`` skips a dont-touch instance, and the power grid step would
leave those cells unconnected. The protection has two consequences:

- A port that drives a dont-touch pin, or is driven by one, cannot be buffered
  (``RSZ-0084`` and ``RSZ-0085`` warnings). Add your own buffer where a port
  needs one.
- Clock tree synthesis cannot buffer a clock net into dont-touch pins and
  stops with ``ODB-0370``. Do not declare the gates of protected latches as
  clocks; the demo block treats configuration writes as false paths.

Afterwards, check your routed database with
``python -m mufar.masters --odb 6_final.odb --netlist your.v --cells ...``.

The platform's power grid (``pdn.tcl``: a TopMetal ring 4.5 um off the core,
TopMetal1 and TopMetal2 straps at 75.6 um pitch and 13.6 um offset) fails on a
small core with ``PDN-0185``. Floorplan runs of ``block/config.mk`` with
``DIE_AREA`` and ``CORE_AREA`` set on the command line gave:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Die, um
     - Core, um
     - Result
   * - 87.06 x 92.1
     - 16.8 to 70.56 x 18.9 to 75.6
     - passes: 112 sites by 15 rows, the smallest that passes
   * - 86.58 x 92.1
     - 16.8 to 70.08 x 18.9 to 75.6
     - ``PDN-0185`` on TopMetal1 (111 sites, 53.28 um)
   * - 87.06 x 88.32
     - 16.8 to 70.56 x 18.9 to 71.82
     - ``PDN-0185`` on TopMetal2 (14 rows, 52.92 um)
   * - 87.0 x 92.1
     - 16.8 to 70.56 x 18.9 to 75.6
     - ``PDN-0351``, the ring does not fit in the die by 0.06 um

So the core must hold at least 112 sites (53.76 um) by 15 rows (56.7 um), and
the die must leave 16.5 um around it for the ring. The core is snapped to the
site and row grid from the die's origin, so give its corners on that grid.

Runs
----

The Mufar columns of the results table and the check results come from
``make block`` and ``make block-carry`` in the clean-clone CI run of commit
``ef20984`` on 2 cores on 2026-12-23 (:doc:`ci`); the clean-clone run of
``585d473`` gave the same figures. The figures before bit 2 became the SERF
adder come from the clean-clone CI run of ``54939ee``. The picture is the
command of ``make block-picture`` run on the routed GDS of that run of
``ef20984``.
The kit columns come from ``make block-baseline`` on 8 cores on the tree of
commit ``29f8df1``, whose kit block is the same as that of ``e37b1d0``, on
2026-12-22. The floorplan table comes from
``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/block/config.mk MUFAR_ROOT=$PWD
MUFAR_CELLS=... DIE_AREA=... CORE_AREA=... floorplan`` on the same day.
