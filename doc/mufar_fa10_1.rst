mufar_fa10_1
============

``mufar_fa10_1`` is the ten-device adder of the reference thesis, A Low-Power
CMOS Full Adder Circuit Design (sections 4.5 and 5.2), with the fewest devices
added that give correct levels at the two sign-off corners, tt at 1.2 V and
25 C and ss at 1.08 V and 125 C. It keeps the thesis structure: a SERF XNOR of
A and B into P, an inverter on CI, and two multiplexers gated by P. It adds an
inverter on A, a PMOS that pulls P up from B, and an inverter on each output,
17 devices in all. :doc:`cells` gives each departure from the thesis with the
level that the circuit reaches without it.

.. code-block:: none

   P   = XNOR(A, B)    M1 to M4, and M13, which passes B to P while A is high
   CIN = !CI           M5, M6
   AN  = !A            M11, M12
   SN  = P ? CIN : CI  M8 (NMOS) passes CIN, M7 (PMOS) passes CI
   CON = P ? AN : CIN  M9 (NMOS) passes AN, M10 (PMOS) passes CIN
   S   = !SN           M14, M15
   CO  = !CON          M16, M17

Every device is at the narrowest contacted width, 0.30 um, with L = 0.13 um.
The devices keep the thesis's numbering, and M11 to M17 are the added ones.

Each multiplexer passes one level of each input a threshold short of its rail,
and the output inverter restores it only while it stays on the right side of
the inverter's threshold. At ss that holds only when the cell is hot, so the
cell is correct at the sign-off corners but not at ss and 27 C or below. It is
not repaired beyond the sign-off corners.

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
     - addend bits. A and B also pass into P through M3 and M4, and B
       through M13, so their drivers carry the XNOR's current
   * - CI
     - input
     - carry in, which M7 passes to SN
   * - S
     - output
     - sum, A xor B xor CI, restored by M14 and M15
   * - CO
     - output
     - carry out, the majority of A, B and CI, restored by M16 and M17
   * - VDD, VSS
     - supply
     - rails, 1.2 V

Layout
------

The cell is not drawn yet, because the layout compiler finds no column order
whose nets fit its four channel tracks (:doc:`layout`). So it has no
extracted netlist, no LEF and no Liberty, and its sign-off items, bench rows
and the fault ``fa10_xnor_cut`` stay on ``signoff/pending``. Its figures so
far are those of the schematic study in :doc:`cells`, where the bench misses a
CI to CO edge at ss and -40 C and the worst finite ss carry is 3786 ps at
27 C, against 1057 ps at the slow Liberty corner's 125 C.
