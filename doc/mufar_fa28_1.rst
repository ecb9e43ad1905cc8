mufar_fa28_1
============

``mufar_fa28_1`` is the conventional 28-device mirror full adder. A carry stage
computes ``con``, the complement of the carry, and a sum stage computes ``sn``,
the complement of the sum, from ``con`` and the inputs. Each stage's PMOS
network is the mirror of its NMOS network. An inverter on each stage output
gives S and CO in true polarity, so this adder can take the place of any other
Mufar adder in the carry chain.

.. code-block:: none

   con = !(A B + CI (A + B))
   sn  = !(A B CI + con (A + B + CI))
   CO  = !con
   S   = !sn

Every device is at the narrowest contacted width, 0.30 um, with L = 0.13 um.
This is where the sizing loop will start, and no sizing run has changed it
yet. The carry path from CI runs through one stage and the CO inverter.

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
     - addend bits
   * - CI
     - input
     - carry in
   * - S
     - output
     - sum, A xor B xor CI
   * - CO
     - output
     - carry out, the majority of A, B and CI
   * - VDD, VSS
     - supply
     - rails, 1.2 V

Devices
-------

All devices are ``sg13_lv_nmos`` or ``sg13_lv_pmos`` with w = 0.30 um and
l = 0.13 um. The PMOS of each pair has the same gate and the mirrored
connections (``x1p`` for ``x1`` and so on).

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Stage
     - Devices
     - NMOS network
   * - carry
     - MN1 to MN5, MP1 to MP5
     - A and B in series (MN1, MN2), and CI in series with A parallel to B
       (MN5 over MN3, MN4), from ``con`` to VSS
   * - sum
     - MN6 to MN12, MP6 to MP12
     - A, B and CI in series (MN6 to MN8), and ``con`` in series with A, B
       and CI in parallel (MN12 over MN9 to MN11), from ``sn`` to VSS
   * - output
     - MN13, MP13, MN14, MP14
     - the CO and S inverters

Layout
------

The cell is 10.08 um wide (21 sites) and 3.78 um tall. Its area, as
``signoff`` measures it (``mufar_fa28_1.area_um2``), is 38.102 um2 in the
run named in :doc:`ci`, which matches 10.08 um x 3.78 um.

The devices stand in two diffusion strips. The first holds the CO inverter and
the carry stage, the second the sum stage and the S inverter:

.. code-block:: none

   CO [con] VSS [A] x1 [B] con [CI] y [B] VSS [A] y  |  VSS [A] w [con] sn [CI] z2 [B] z1 [A] VSS [B] w [CI] VSS [sn] S

The PMOS strips mirror these with VDD. The nodes ``x1``, ``z1`` and ``z2``
join only the two gates beside them and have no contacts. Every rail node
reaches its rail by Metal1. The two ``y`` nodes and the two ``w`` nodes of each
strip are joined by the outer tracks under and over the diffusion, and each of
those four tracks hops in Metal2 over the rail node between its two nodes (see
:doc:`layout`). A, B and CI run on channel tracks 2, 3 and 4, and ``con`` and
``sn`` follow each other on track 1, which they reach from the PMOS side by
Metal2. CO and S cross the channel at the two ends of the cell.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Pin
     - Shape (um)
   * - A
     - upright, x = 0.81 to 1.11, y = 1.575 to 2.205, over the landings at
       y = 1.68 and 2.10
   * - B
     - along track 3, x = 4.655 to 5.425, y = 1.94 to 2.22, over the landings
       at x = 4.80 and 5.28
   * - CI
     - upright, x = 8.49 to 8.79, y = 1.575 to 2.205
   * - CO
     - upright on the CO link, x = 0.33 to 0.63, y = 1.535 to 2.245
   * - S
     - upright on the S link, x = 9.45 to 9.75, y = 1.535 to 2.245

Every pin is 0.30 um wide but B, which the layout script states at 0.28 um
because A on track 2 and CI on track 4 pass on both sides of it over the whole
run of B. A Via1 lands on B only with its long Metal1 side along the track.
The shapes come from the layout built for the run named in :doc:`ci`.

The layout is drawn by ``cells/mufar_fa28_1.py`` and is clean in the kit's
DRC deck, abuts itself and the kit's cells, and matches its schematic in LVS.
Widening a single device past the single-finger limit needs a new column plan,
as described in :doc:`layout`.

Timing and power
----------------

The figures come from the committed Liberty files (see
:doc:`characterisation`). The ``rebuilt`` check of the run named in
:doc:`ci` matched them within 1 % to the files built in that run. Delays are those of the Verilog model, the table
entries at an input slew of 0.0966 ns and a load of 23.4 fF, at the typical
corner. The widths are still the sizing loop's starting point, every device
0.30 um wide, so the outputs are weak.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Arc
     - Rise (ns)
     - Fall (ns)
   * - A, B, CI to S
     - 0.578, 0.556, 0.536
     - 0.453, 0.448, 0.450
   * - A, B, CI to CO
     - 0.413, 0.400, 0.390
     - 0.420, 0.400, 0.381

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - capacitance of A, B, CI (fF)
     - 6.57, 5.78, 5.19
     - 6.41, 5.66, 5.09
   * - leakage, mean of 8 states (pW)
     - 122
     - 479
   * - max_capacitance of S and CO (pF)
     - 0.176
     - 0.109

S is non-unate from every input, so its tables keep the slowest state of
each sense of input edge.

Bench over temperature
----------------------

The ``fa28`` bench (:doc:`benches`) gives these worst values over tt and ss
at -40, 27 and 125 C, in the signoff run of the clean-clone CI run named in
:doc:`ci`. Every figure at every point, 150 C included, is in the study table
of :doc:`comparison`.

.. list-table::
   :header-rows: 1
   :widths: 20 20 34 26

   * - Row
     - Worst
     - Where
     - State
   * - ``fa28_high``
     - 99.998 %
     - ss, 125 C
     - met
   * - ``fa28_low``
     - 99.998 %
     - tt, 125 C
     - met
   * - ``fa28_carry``
     - 397.0 ps
     - ss, -40 C (225.4 ps at tt, -40 C)
     - missed, on ``signoff/pending``
   * - ``fa28_leak``
     - 4.16 nW
     - tt, 125 C (0.008 nW at ss, -40 C)
     - met

The carry misses 200 ps at all six points. The CI to CO path has one
minimum-width stage and the CO inverter, which drive the CI of the next adder
and the sum stage's ``con`` gates, and the widths stay at the sizing loop's
starting point until that loop is run.
