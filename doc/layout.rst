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
     - 0.545 and 3.235
     - M1.e beside the rail for a Via1 pad, and the rail bands below for a
       hop's Via1 and Metal2
   * - Rail bands, free of any Via1 and Metal2 of the cell
     - up to 0.44 (Via1) and 0.43 (Metal2) from each rail centre
     - half the rail width + V1.b, and half the rail width + M2.b
   * - NWell
     - from 1.75 to 4.17
     - ``nwell.bottom``, the lower edge of the NWell of ``sg13g2_inv_1``, read
       from the kit's cell GDS; it must keep NW.c to the PMOS diffusion and
       NW.d to the NMOS diffusion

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

Pass-gate wiring
----------------

In a pass-transistor cell a net can be a diffusion node on one side and a gate
on several columns, and a diffusion strip need not touch a rail.
``mufar/layout/channel.py`` adds the options below for such cells. The first
cells (``mufar_fa28_1`` and ``mufar_rmux4_1``) use none of them, and
``tests/test_layout_channel.py`` holds a fingerprint of every drawn cell's
shapes, so a change to the wiring that moves one of their rectangles fails.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Option
     - Meaning
   * - ``metal2="n"``, ``"p"``
     - the net's nodes on that side reach its track by a Metal2 strap, and
       its nodes on the other side by Metal1
   * - ``tie="first"``, ``"last"`` or an index
     - of a net joined on an outer track (``below`` or ``above``), that one
       node also reaches the channel track, and the others stay off it
   * - ``join="first"``, ``"last"``
     - neighbouring columns that the net alone gates share one gate contact,
       on the first or last column, and their poly is joined beside the
       diffusion
   * - ``pin="node"``
     - an upright pin on the one node of the net whose own Metal1 wire
       crosses tracks 2 and 3

A column with one side empty (``None``) stretches its poly across the channel
to the gate contact, and the column keeps a node pitch from the node that ends
beside its empty side. Each option that is given a value it does not take, and
a ``tie`` or ``join`` that finds no node or no neighbour, stops the build with
the net's name.

Rails and outer tracks
----------------------

Every rail node reaches its rail by a straight Metal1 wire, as in the kit's
cells, and no Via1 or Metal2 of a cell lies in the rail bands. The flow's power
grid drops a Via1 array (cuts at y = -0.095 to 0.095 um, Metal2 0.29 um tall)
onto a rail wherever a TopMetal1 stripe crosses it, and the LEF cannot show a
cell's own Via1 to it, so a cell via near the rail would break V1.b in a routed
block.

Where a rail drop crosses an outer track, the track hops over the drop in
Metal2. Between two nodes of the outer net with one or more rail drops between
them, the Metal1 track stops 0.405 um before the first drop and resumes 0.405 um
after the last (half a wire, M1.b and the long half of a via pad), and a Metal2
run joins the two Via1 there. A via that would fall nearer than 0.405 um to its
node sits on the node instead, because a smaller gap leaves a Metal1 notch under
M1.b between the node's wire and the via pad. Two hops that meet at one node
share a via on that node when their own vias would be closer than 0.50 um, the
larger of V1.a + V1.b, two via pads and M1.b, and two Metal2 ends and M2.b.

A hop's Metal2 runs along the track at y = 0.445 to 0.645 um (mirrored on the
PMOS side) and crosses vertical Metal2 tracks, so the LEF shows it as an
obstruction. A hop over one rail drop is 1.10 um long, and with M2.b on each
side it keeps the router off three or four Metal2 tracks near the rail.

Pins
----

Every pin is a Metal1 shape that covers two Via1 landings on track crossings
(x = 0.48 k, y = 0.42 k). A pin on a track lies along it. An upright pin covers
the landings of tracks 2 and 3 in one column.

A pin is first drawn as narrow as one Via1 landing (0.21 um, V1.a + 2 V1.c)
and then grows across its length toward its stated width. The stated width is
Metal2.pitch - M1.b = 0.30 um, so that pins on neighbouring Metal2 tracks keep
M1.b and a Via1 of either orientation of the tech LEF (0.29 by 0.21 um of Metal1)
lands on it. All pins of a cell grow together, one 5 nm step an edge a round,
in the order of their names, and each stops where it would come within M1.b of
another net or of Metal1 of its own net that does not join it. A pin along a
track is placed at the pair of landings where it grows widest. A script can
state a narrower width for one pin with ``pin_width`` where the channel leaves
no room (never less than 0.21 um), and the build stops if a pin ends up
narrower than its stated width.

The track grid assumed here is that of the tech LEF (Metal2 every 0.48 um,
Metal1 every 0.42 um), aligned with the sites. The flow's own
``make_tracks.tcl`` for this platform swaps the two pitches (Metal2 every
0.42 um), which leaves most upright pins without a Via1 on a track, so a block
that uses Mufar cells must make its tracks from the tech LEF pitches.

Checks
------

Before it writes the GDS, the compiler measures the space between every two
rectangles of different nets on Metal1, Metal2 and GatPoly against M1.b, M2.b
and Gat.b, every two Via1 cuts against V1.b, and the distance of every Metal1,
Metal2 and Via1 shape other than the rails to the cell's side edges against
half the space rule. It also checks that no Metal2 crosses a pin. A script that
breaks any of these stops with a list of the offending rectangles. A notch
within one net is not measured here.

``make template`` (part of ``make`` and ``make test``) reads each built GDS
again with ``python -m mufar.template`` and fails a cell that has Via1 or Metal2
in a rail band, an NWell whose lower edge differs from ``nwell.bottom`` or that
is not one rectangle across the cell, or a labelled pin narrower than its stated
width. It computes its limits from the table on its own and takes the stated
widths from the layout script. The kit's DRC deck remains the judge, through
``signoff run``.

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

Fingers are of equal width on the 5 nm grid, so the compiler refuses a width
that does not split that way. The first such width is 1.25 um, one 0.05 um
sizing step past two full fingers: it needs three fingers, and 1.25 / 3 um is
off the grid. Of the widths from 1.25 to 1.80 um in 0.05 um steps, only 1.35,
1.50, 1.65 and 1.80 um split evenly, so the sizing loop cannot step through
that range yet. The unit test ``test_every_sizing_step_folds`` records this as
a second known miss.

A cell that the compiler cannot draw yet
-----------------------------------------

``mufar_fa10_1`` has no layout yet. Its 17 devices hold seven nets that run
between columns (A, B, CI, P, AN, CIN and one of the two stage outputs ``con``
and ``sn``) besides the two output pins, and every column order that was tried
puts five of them over one stretch of the channel, which has four tracks. The
outer tracks take only nodes of one side, and a Metal2 strap needs its node on
a Metal2 track, so two straps at one diffusion break, or a strap beside a gate
contact, do not fit. Nor may Metal2 cross an output pin. A search of about
11,000 column orders and orientations against a simplified model of these
rules found no track assignment, and each candidate that an earlier, looser
model had passed failed when the compiler built it. The search scripts were
not kept in the repository.

A second scratch model, also not kept, tried one more resource: a Metal2
strap that joins the outer tracks above and below across the channel, so that
CIN, which gates nothing, leaves the channel. It also held the pin rules (an
upright pin covers tracks 2 and 3 at its place, an output's node pin needs
exactly one node wired across them). Over every column order of the four ways
of pairing the gates, with each column turned for the most shared diffusion,
it found no track assignment. With the rule added that a column cannot have
Metal2 straps at both of its diffusion ends, it found one in 600,000 orders
with random turns, and the compiler, given the strap for that try, refused
it: input pin A was 0.21 um wide, under its 0.30 um, and CIN's upper outer
track hopped over the VDD drops in Metal2 within M2.b of two PMOS straps.
With that hop rule added, the model found none in 840,000 further random
orders, 240,000 of them with the rule for a pin along its own track left
out. A try with columns whose PMOS and NMOS have different gates found
none in 30,000 random orders, before the hop rule. The strap was taken out of
the compiler again, since no cell uses it.

A fifth channel track does not fit either. With every device at 0.30 um, the
spare height of the 0.60 um diffusion bands is where the outer tracks and the
via pads of the Metal2 straps lie, so narrowing the bands frees no track. The cell needs a
wiring resource that the row template does not have yet, such as a net that
runs along the channel in Metal2 beside the pins. The architecture allows
Metal2 inside a cell only on a Metal2 track that crosses no pin, so that is a
change to the architecture and needs a design review first.

