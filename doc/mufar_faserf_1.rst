mufar_faserf_1
==============

``mufar_faserf_1`` is the static energy recovery full adder (SERF) as the
reference thesis, A Low-Power CMOS Full Adder Circuit Design, reviews it in
section 4.3.2. It has ten devices and no output restoration. Two four-device
XNOR gates give the sum, and a two-device multiplexer gives the carry:

.. code-block:: none

   P  = XNOR(A, B)     M1 to M4
   S  = XNOR(P, CI)    M5 to M8
   CO = P ? A : CI     M9 (NMOS) passes A, M10 (PMOS) passes CI

The cell is drawn as published, even where a level is wrong. It is in the
library so that the rivalry of the adders measures the published circuit
beside its repairs. Do not use it where a later gate needs a full swing: CO in
states 010 and 100 and in 110 and 111, and S in 001 and 111, end a step well
short of their rail, as the table below shows.

Every device is at the narrowest contacted width, 0.30 um, with L = 0.13 um.
The sizing loop does not size this cell.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - A, B
     - input
     - addend bits. A also drives CO through M9, and both drive P through
       M3 and M4, so their drivers carry load current. Their Liberty
       capacitance is that of one state, and the driver carries more in the
       states where the pass device conducts
   * - CI
     - input
     - carry in, which also drives CO through M10 and S through M8
   * - S
     - output
     - sum, A xor B xor CI, not restored
   * - CO
     - output
     - carry out, the majority of A, B and CI, not restored
   * - VDD, VSS
     - supply
     - rails, 1.2 V

Levels
------

The characteriser lists the states of wrong level in ``cells/functions.toml``
with their measured reason, and the Liberty header gives the levels at both
corners. The levels below are the ranges over the four corner points of the
index, at the ends of the characteriser's generous steps, from ``make lib`` on
the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 12 14 22 22 30

   * - Output
     - A B CI
     - tt, 1.2 V, 25 C
     - ss, 1.08 V, 125 C
     - Cause
   * - S
     - 001
     - 57.5 to 69.0 %
     - 52.5 to 66.7 %
     - S is pulled high only through NMOS devices
   * - S
     - 111
     - 51.4 to 60.3 %
     - 45.6 to 79.3 %
     - P is one threshold short of VDD, as S is
   * - CO
     - 010, 100
     - up to 47.6 %
     - up to 53.1 %
     - a low CI passes through one PMOS
   * - CO
     - 110
     - 22.4 to 73.9 %
     - 16.4 to 73.5 %
     - A passes through the NMOS that P, itself short, gates
   * - CO
     - 111
     - 68.5 to 100.3 %
     - 68.8 to 100.5 %
     - as for 110, with the PMOS that P barely turns on

Because of these levels, ``logic`` fails at both corners, and the rows stay on
``signoff/pending`` with the measured levels. The Liberty holds only the arcs
that give a full 20 to 80 % edge from a right level. CI to CO is left out
whole, so a timing tool finds no path from CI to CO through this cell, and the
other arcs state their side states in a ``when``. :doc:`characterisation`
lists every arc left out.

An edge that starts where the other output sits at its listed level (the CO
rise from 001, and the S edges from 010, 100 and 110) also runs from the DC
operating point of its start state, and the table takes the later of that
edge and the walk's, because the listed level creeps for microseconds after
the cell enters the state, and the edge depends on how long the cell rested
there.

One entry of the typical Liberty lies out of its neighbours: the CI to S fall
energy at 2.5074 ns and 1 fF, 0.887 fJ against a median of -0.288 fJ around it
(``make lib`` on the code of ``4a7f9a1``).
While CI crosses the middle, the two devices that CI gates in the sum's XNOR
both conduct, so current flows from VDD through ``x2p`` and S into P, which the
input drivers hold low. A second run at a 0.1 ps step on the same code gave
0.876 and 0.892 fJ for the two events that the entry can come from, so the entry is
listed as steep in ``cells/functions.toml``, and the outlier check
reports it apart (``tests/test_characterise_steep.py`` runs that second run in
CI).

Benches
-------

The bench of :doc:`benches` runs the extracted cell at every binding point.
The figures below come from the ``signoff`` run named in :doc:`ci`. Every level
row fails everywhere, and the carry row has no CI to CO edge at ss and -40 C.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Row
     - tt, -40 C
     - tt, 27 C
     - tt, 125 C
     - ss, -40 C
     - ss, 27 C
     - ss, 125 C
   * - ``faserf_high`` (%)
     - 49.6
     - 46.1
     - 45.6
     - 46.1
     - 48.1
     - 47.7
   * - ``faserf_low`` (%)
     - 59.1
     - 63.1
     - 69.7
     - 24.0
     - 53.8
     - 60.7
   * - ``faserf_carry`` (ps)
     - 284.4
     - 199.6
     - 130.6
     - no edge
     - 1371.2
     - 460.4
   * - ``faserf_leak`` (nW)
     - 0.030
     - 0.122
     - 3.916
     - 0.003
     - 0.007
     - 0.381

At 150 C, ``faserf_high`` is 48.3 % (tt) and 46.1 % (ss), and ``faserf_low``
is 71.2 % (tt) and 62.7 % (ss). ``faserf_leak`` is the only row met at every
point, against a limit of 21 nW.

Layout
------

The cell is 5.76 um wide (12 sites) and 3.78 um tall. Its area, as
``signoff`` measures it (``mufar_faserf_1.area_um2``), is 21.773 um2, and its
extracted wiring is 5.06 fF (``mufar_faserf_1.wiring_fF``).

The devices stand in one diffusion strip on each side, five gate columns
from left to right (A, B, P, P, CI):

.. code-block:: none

   PMOS  VDD [A] x1p [B] P | CO [P] CI | VDD [P] x2p [CI] S
   NMOS  B [A] P [B] A [P] CO | CI [P] S [CI] P

No NMOS goes to VSS, so P's two NMOS nodes meet under the diffusion on the
outer track. The first of them also climbs to channel track 2 in Metal2, and
one gate contact serves both columns that P gates, whose poly is joined beside
the diffusion. This wiring comes from ``mufar/layout/channel.py`` (see
:doc:`layout`).

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Pin
     - Shape (um)
   * - B
     - upright, x = 0.33 to 0.63, y = 1.575 to 2.205
   * - A
     - upright, x = 0.81 to 1.11, y = 1.575 to 2.205
   * - CO
     - upright, x = 3.255 to 3.555, y = 1.575 to 2.205
   * - CI
     - upright, x = 4.65 to 4.95, y = 1.575 to 2.205
   * - S
     - upright, x = 5.13 to 5.43, y = 1.575 to 2.205

Every pin is 0.30 um wide and covers the Via1 landings at y = 1.68 and
2.10 um. In the routed block the cell takes bit 2 of the carry chain
(:doc:`block`), and bit 3 reads its CO at the wrong level when A B CI is 110
or 111, and at ss and -40 C also when it is 010 or 100.
