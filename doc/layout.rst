Layout compiler
===============

A cell's layout script (``cells/<cell>.py``) places the schematic's devices in
columns and says how each net is wired. The compiler in ``mufar/layout`` turns
that description into rectangles with gdstk, computing every dimension from
``tech/sg13g2_rules.toml``, and writes ``build/gds/<cell>.gds``. A cell builds in
well under a second.

Row geometry
------------

The row is divided into horizontal bands. The values below are computed by
``mufar.layout.compiler.Row`` from the table, and the rule behind each is
named.

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Band
     - y (um)
     - Derived from
   * - NMOS diffusion, grows down from its top edge
     - 0.48 to 1.08
     - tap half height + pSD.c1 + pSD.j, plus the single-finger limit
   * - Channel tracks 1 to 4
     - 1.30, 1.68, 2.10, 2.48
     - Cnt.e and M1.b beside the diffusion; tracks 2 and 3 on the 0.42 um
       landing grid, so that pins can lie on them
   * - PMOS diffusion, grows up from its bottom edge
     - 2.70 to 3.30
     - the well tap, pSD.d1 and pSD.i, less the single-finger limit
   * - Outer tracks, under the NMOS and over the PMOS diffusion
     - 0.57 and 3.21
     - M1.e beside the rail and M1.b beside a Via1 on the rail

The single-finger limit is twice the narrowest contacted width
(2 x (Cnt.a + 2 Cnt.c) = 0.60 um), so that a device one sizing step past it
folds into two fingers that are still wide enough to contact. A device of total
width W is drawn as ceil(W / 0.60) fingers of equal width, alternating source
and drain, and LVS merges them again. Gates are at least one contacted pitch
(Gat.a + 2 Cnt.f + Cnt.a = 0.51 um) apart.

Describing a cell
-----------------

``Cell.place()`` takes the columns from left to right as (PMOS, NMOS) pairs of
device names. A leading ``~`` flips a device so that its source is on the
left, and ``None`` leaves one side of a column empty. Neighbouring devices that
share a terminal share one diffusion node, and the diffusion breaks everywhere
else. A node gets contacts unless its net joins only the two fingers beside it.

``Cell.net()`` says how one net is wired:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Option
     - Meaning
   * - ``track=1..4``
     - the channel track that carries the net; each gate of the net gets a
       poly contact on it
   * - ``link="m1"``
     - a Metal1 wire joins the NMOS and PMOS node through the channel
       (``link_at`` picks which nodes: all, first, last or an index)
   * - ``link="m2"``
     - the nodes reach the net's track by a Metal2 strap on a Metal2 track
   * - ``below``, ``above``
     - the net's NMOS nodes join on the outer track under the diffusion, or
       its PMOS nodes on the one above
   * - ``bridge="first"``, ``"last"``
     - the fingers of one device are joined by poly under any wire between
       them, and only the first or last finger gets a contact
   * - ``pin``
     - ``True`` for a pin on the track, ``"start"`` or ``"end"`` for an
       upright pin at that end of the track, or the link of a ``link="m1"``
       net
   * - ``align``
     - every node of the net lies on a Metal2 track (x = 0.48 k), or with
       ``"linked"`` only the nodes of its Metal1 links
   * - ``apart``
     - the net's nodes keep a neighbouring gate contact clear of their via,
       so that two nets can follow each other on one track

A rail node that an outer track passes is joined to its rail by a Metal2 strap
instead of a Metal1 wire. The strap's Via1 sits V1.b / 2 inside the cell, so
that it keeps V1.b to the same via of the row mirrored across the rail.

Every pin is a Metal1 shape that covers two Via1 landings on track crossings
(x = 0.48 k, y = 0.42 k). A pin on a track lies along it. An upright pin covers
the landings of tracks 2 and 3 in one column.

Before it writes the GDS, the compiler measures the space between every two
rectangles of different nets on Metal1, Metal2 and GatPoly against M1.b, M2.b
and Gat.b, and checks that no Metal2 crosses a pin. A script that breaks either
stops with a list of the offending rectangles. The kit's DRC deck remains the
judge, through ``signoff run``.

Limits of the first cells
-------------------------

A device can grow up to the single-finger limit without moving any wire,
because a finger of 0.60 um or less keeps one row of contacts next to the
channel and its diffusion grows under the outer track. Past the limit, the
device folds into two fingers, which changes the nodes that its column shares.
The compiler refuses a column whose PMOS and NMOS fold into different finger
counts, and it stops on a node that no wire reaches, so a cell whose script
was planned for single fingers fails clearly instead of drawing a broken
layout. In ``mufar_fa28_1`` every column pairs one PMOS with one NMOS, so a
single device widened past 0.60 um needs a new column plan. The unit test
``test_fa28_survives_one_step_past_the_limit`` records this as a known miss
(it is marked as an expected failure and does not fail CI).
