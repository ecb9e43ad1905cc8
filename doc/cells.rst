Thesis adders at schematic level
================================

Two adders of the library come from the reference thesis, A Low-Power CMOS
Full Adder Circuit Design. ``mufar_faserf_1`` is the static energy recovery
full adder (SERF) as the thesis reviews it in section 4.3.2. It has ten
devices and takes S and CO straight from pass devices. ``mufar_fa10_1`` is the
thesis's own ten-device adder (sections 4.5 and 5.2) with the fewest devices
added that give correct levels at tt, 1.2 V, 27 C and at ss, 1.08 V, 125 C. It
has 17 devices. Every device of both cells is at the narrowest contacted width,
0.30 um, with L = 0.13 um. Both are judged here on their schematics,
``cells/mufar_fa10_1.spice`` and ``cells/mufar_faserf_1.spice``. The drawn
``mufar_faserf_1`` has its extracted figures on its own page
(:doc:`mufar_faserf_1`), and ``mufar_fa10_1`` is not drawn yet
(:doc:`mufar_fa10_1`).

The nodes of ``mufar_fa10_1`` are:

.. list-table::
   :header-rows: 1
   :widths: 12 28 60

   * - Node
     - Function
     - Devices
   * - P
     - XNOR(A, B)
     - M1 to M4, the SERF XNOR, and M13, which passes B to P while A is
       high
   * - CIN, AN
     - !CI, !A
     - M5 and M6, M11 and M12
   * - SN
     - P ? CIN : CI
     - M8 (NMOS) passes CIN, M7 (PMOS) passes CI, both gated by P
   * - CON
     - P ? AN : CIN
     - M9 (NMOS) passes AN, M10 (PMOS) passes CIN, both gated by P
   * - S, CO
     - !SN, !CON
     - M14 and M15, M16 and M17

Each multiplexer passes one level of each input a threshold short of its rail.
The output inverter restores that level only while it stays on the correct
side of the inverter's switching threshold. At ss this holds only when the
cell is hot, as the results below show.

The study
---------

``make schematic-study`` runs the adder bench of :doc:`benches` on each
schematic variant below, with the same extracted ``sg13g2_buf_1`` drivers, the
same walk of 56 transitions and the same figures. A variant is a subcircuit
with the cell's ports. It takes the cell's place under test and in the three
loads, so CO drives the CI of one adder of the same variant and S drives the A
inputs of two. Every variant runs at tt, 1.2 V, 27 C and at ss, 1.08 V, 125,
27 and -40 C. ``mufar_fa10_1`` and ``mufar_faserf_1`` also run over the whole
binding grid (tt and ss at -40, 27, 125 and 150 C), and ``mufar_fa10_1`` at ss
and 100 C as well.

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Variant
     - Devices
     - What it is
   * - ``mufar_faserf_1``
     - 10
     - the committed schematic
   * - ``thesis``
     - 10
     - the thesis circuit as far as its text can be reconstructed (sections
       4.5 and 5.2, whose figures were lost): M1 to M4 the SERF XNOR of A
       and B into P, M5 and M6 an inverter on CI, M8 (NMOS) and M7 (PMOS)
       passing CI and CIN to S, M9 (NMOS) and M10 (PMOS) passing A and CI to
       CO, all gated by P, with no output restoration
   * - ``thesis_output_pairs``
     - 18
     - ``thesis`` with two inverters in series on each output
   * - ``mufar_fa10_1``
     - 17
     - the committed schematic
   * - ``fa10_no_m13``
     - 16
     - ``mufar_fa10_1`` without M13
   * - ``fa10_no_a_inverter``
     - 16
     - ``mufar_fa10_1`` without M11 and M12. The carry multiplexer passes A
       and CI, CO is restored by two inverters, and M13 goes too, because AN
       was its gate.
   * - ``fa10_no_s_inverter``
     - 15
     - ``mufar_fa10_1`` without M14 and M15, the sum multiplexer passing CI
       and CIN to S as in the thesis
   * - ``fa10_no_co_inverter``
     - 15
     - ``mufar_fa10_1`` without M16 and M17, the carry multiplexer passing A
       and CI to CO as in the thesis
   * - ``fa10_no_complements``
     - 21
     - ``mufar_fa10_1`` with the thesis's multiplexers (CI, CIN and A passed)
       and two inverters in series on each output

The variant netlists are in ``tests/cases/schematic``, and every one is
checked for its subcircuit, its ports, its device count and the 0.30 um width
before any run. Each run uses one ngspice thread, and up to
``SCHEMATIC_WORKERS`` runs (3 by default) go at once. The 45 runs of the study
named below took 3 min 39 s with 3 workers.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - What it does
   * - ``make schematic-study``
     - every run, into ``build/schematic``, then the results
       ``tests/cases/schematic/study.json`` and the table below
       (``doc/study/cells_table.rst``)
   * - ``python -m mufar.bench schematic-table``
     - the table again from the committed results

A run that fails is written as ``failed`` with its error, in the results and
in every column of its row, and the command exits with 1.

Results
-------

"Lowest high" and "highest low" are levels in % of VDD, each the worse of the
DC level in every input state and the level at the end of every step, as for
``high_pct`` and ``low_pct``. ``high_pct`` is the lower of the two outputs'
lowest highs, and ``low_pct`` is 100 minus the higher of their highest lows.
``carry_ps`` is ``missed`` when a CI to CO edge never crosses 50 %.

.. include:: study/cells_table.rst

Departures of mufar_fa10_1 from the thesis
------------------------------------------

``mufar_fa10_1`` departs from the thesis circuit (A Low-Power CMOS Full Adder
Circuit Design, sections 4.5 and 5.2) in five ways. The table gives, for each,
the variant without it and the worst level that the variant reaches, from the
run named in the table caption above (``make schematic-study`` on commit
105a220, 2026-12-23).

.. list-table::
   :header-rows: 1
   :widths: 30 18 26 26

   * - Departure
     - Without it
     - tt 1.2 V, 27 C
     - ss 1.08 V, 125 C
   * - M13 passes B to P while A is high, so P reaches VDD for A = B = 1
       instead of stopping a threshold below it
     - ``fa10_no_m13``
     - S at 83.4 % in state 110, where it should be low
     - S at 85.3 % in state 110
   * - M11 and M12 give AN to the carry multiplexer and to the gate of M13
     - ``fa10_no_a_inverter``
     - CO at 0.0 % in state 110, where it should be high, and S at 96.5 %
     - CO at 0.0 % and S at 98.9 % in state 110
   * - M14 and M15 restore S
     - ``fa10_no_s_inverter``
     - S at 63.1 % high (111) and 40.1 % low (011)
     - S at 59.0 % high and 45.7 % low
   * - M16 and M17 restore CO
     - ``fa10_no_co_inverter``
     - CO at 66.2 % high (110) and 35.6 % low (100)
     - CO at 63.8 % high and 38.4 % low
   * - The multiplexers pass CIN, CI and AN instead of CI, CIN and A, so one
       inverter restores each output
     - ``fa10_no_complements``
     - correct (100.0 % and 0.0 %), with 21 devices and a carry of 595 ps
       against 510 ps
     - correct, with a carry of 1226 ps against 1057 ps

The last departure changes no level. It saves four devices and about 14 % of
the carry delay at both points.

The worst levels of the thesis circuit itself, of both outputs and both
senses, lie between 18.0 and 56.5 % of VDD at the four points. With two inverters on each output, those levels are
restored to the wrong rail. At tt and 27 C, S in state 111 and CO in state 110
end at 0.0 %.

Where mufar_fa10_1 is not correct
---------------------------------

At tt the cell is correct at every point of the grid, with ``high_pct`` from
98.9 % (-40 C) to 99.7 % and ``low_pct`` of 99.8 % or more. At ss it is
correct only when hot. The lowest high is 98.7 % at 125 C and 96.0 % at 100 C.
At 27 C, S ends at 46.5 % in state 010 (where M7 passes CI low to SN) and CO
at 59.7 %, and 9 expected edges never cross 50 %. At -40 C, CO never rises on a
CI edge.

The worst ss point of the carry is therefore -40 C, where ``carry_ps`` is
missed. At ss the carry takes 3786 ps at 27 C, 1376 ps at 100 C, 1057 ps at
125 C and 838 ps at 150 C. At tt it takes 798, 510, 309 and 278 ps at -40,
27, 125 and 150 C. Every binding point is over the 200 ps of the carry row.

``mufar_faserf_1`` is correct at no point. For A = B = 1, CO ends at 45.4 % at
tt and 27 C after a step from 100, and at 44.8 to 58.1 % over the grid,
because P is a threshold short of VDD and M9 passes A a second threshold
short. Its carry is under 200 ps at tt (65 to 156 ps) but 217 to 2684 ps at
ss.
