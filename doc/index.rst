Mufar
=====

Mufar is a library of row cells for IHP SG13G2, written for the logic and
routing of an eFPGA tile. Every cell is 3.78 um tall and a whole number of
CoreSite sites wide, so it abuts the kit's ``sg13g2_stdcell`` cells in a shared
row. The cells use only ``sg13_lv_nmos`` and ``sg13_lv_pmos`` at 1.2 V.

Every dimension of a layout is taken from the rule and row table
``tech/sg13g2_rules.toml``. The table is read out of the kit's DRC deck (its
values file and the rule comments of its ``.drc`` decks), out of the kit's LEF
files and, for the NWell's lower edge, out of the kit's cell GDS by
``make rules``. Each entry keeps the value, the rule name as the deck spells
it, and the file and line (or the GDS cell and layer) it came from, and a unit
test reads every source again. Values that follow from the rules are computed,
never typed.
For example, the narrowest contacted device is ``Cnt.a + 2 Cnt.c`` = 0.30 um.

The row template follows the kit's own cells:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Value
   * - Site
     - CoreSite, 0.48 um by 3.78 um
   * - Rails
     - Metal1, 0.44 um wide, centred on y = 0 (VSS) and y = 3.78 um (VDD),
       across the full width, with no Via1 or Metal2 of the cell over them or
       within V1.b and M2.b of them
   * - Taps
     - a P+ strip with contacts under VSS, an N+ strip under VDD inside NWell
   * - NWell
     - from y = 1.75 um, as in ``sg13g2_inv_1``, to above the VDD rail
   * - Routing tracks
     - Metal2 vertical every 0.48 um, Metal1 and Metal3 horizontal every
       0.42 um
   * - Pins
     - Metal1, each covering at least two Via1 landings on track crossings,
       0.30 um wide unless the layout script states less

A cell is signed off by ``signoff run signoff/mufar.toml``, which runs the
kit's DRC deck, checks abutment in every pair and flip, matches layout against
schematic, extracts the parasitics and checks the LEF, the Verilog model and the
Liberty views against the transistors. Only a run whose last line starts with
``SIGNOFF PASS`` is signed off. Every item that is not met yet stands on
``signoff/pending`` with its reason.

Cells
-----

The library holds ten cells. Every cell also has the rails VDD and VSS. The four
adders share the same true-polarity ports, so any one of them but
``mufar_faserf_1`` can take the place of another in the carry chain. The next
adder reads the unrestored CO of ``mufar_faserf_1`` at the wrong level in some
states.

.. list-table::
   :header-rows: 1
   :widths: 18 44 22 16

   * - Cell
     - Function
     - Ports
     - State
   * - ``mufar_fa28_1``
     - full adder, mirror adder of 24 devices plus two output inverters
     - A B CI S CO
     - drawn
   * - ``mufar_fa10_1``
     - full adder, SERF XNOR with a pass-transistor sum and carry, outputs and
       the XNOR node restored
     - A B CI S CO
     - schematic and model, not drawn
   * - ``mufar_faserf_1``
     - full adder, SERF as published, outputs not restored
     - A B CI S CO
     - drawn, levels wrong as published
   * - ``mufar_fatg_1``
     - full adder, transmission gates with restored outputs
     - A B CI S CO
     - not built yet
   * - ``mufar_cfglat_1``
     - configuration latch, static, transparent while GATE is high
     - D GATE Q Q_N
     - not built yet
   * - ``mufar_rmux4_1``
     - one-hot routing mux of four transmission gates, select inverters
       inside, Z three-state when no select is high
     - D0..D3 S0..S3 Z
     - drawn
   * - ``mufar_rmux8_1``
     - one-hot routing mux with eight inputs
     - D0..D7 S0..S7 Z
     - not built yet
   * - ``mufar_rbuf_2``
     - routing buffer, two restoring stages, drive 2
     - A X
     - not built yet
   * - ``mufar_rbuf_4``
     - routing buffer, two restoring stages, drive 4
     - A X
     - not built yet
   * - ``mufar_ccsel_1``
     - carry-select mux for a carry-select stage
     - C0 C1 CI CO
     - not built yet

Every sign-off item of a cell that is not built yet stands on
``signoff/pending``. When an item passes, its row must be removed from the list,
because ``signoff`` fails a pending row under which nothing fails.

Building a cell
---------------

Each cell has three source files in ``cells/``:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - File
     - Contents
   * - ``<cell>.spice``
     - the schematic, with the topology and one line for each device that
       gives its total width
   * - ``<cell>.py``
     - the layout script, a stick diagram that the compiler in
       ``mufar/layout`` turns into polygons
   * - ``<cell>.v``
     - the functional model

The schematic is a source file and is never generated. Do not put ``m=`` on a
subcircuit of your own, because ngspice can silently drop it. Repeat the
instance instead.

The layout script describes the cell on a virtual grid as an ordered list of
columns. Each column is a poly gate with its PMOS above and its NMOS below, and
the script states where diffusion is shared or broken, where the contacts are
and which numbered track each Metal1 wire takes. Device names, nets and widths
are read from the schematic and are never repeated in the script. PMOS
diffusion grows upward from a fixed edge and NMOS diffusion downward, so a
change of width moves no wire in the channel between them. A device wider than
the single-finger limit of the row is drawn as parallel fingers of equal width,
which LVS merges into the one device of the schematic. The compiler adds the
rails, taps, wells, implants and boundary, labels each pin on Metal1 and writes
``build/gds/<cell>.gds``. Internal wiring is on Metal1. Metal2 is used only
where Metal1 cannot close, and it becomes an obstruction in the LEF.

To build one cell, run:

.. code-block:: sh

   make cell CELL=mufar_rmux4_1

This draws the layout, writes ``build/lef/mufar_rmux4_1.lef`` and extracts the
cell into ``build/extracted/mufar_rmux4_1.spice`` with ``signoff extract``.
Every simulation of a drawn cell uses that extracted netlist. While you work,
you can run some checks alone, for example
``signoff run signoff/mufar.toml --only drc,lvs``. Such a run ends with
``SIGNOFF PARTIAL`` and is no sign-off.

.. toctree::
   :maxdepth: 1

   layout
   mufar_fa28_1
   mufar_rmux4_1
   mufar_fa10_1
   mufar_faserf_1
   cells
   characterisation
   block
   benches
   comparison
   ci
   design_review
