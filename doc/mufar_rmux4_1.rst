mufar_rmux4_1
=============

``mufar_rmux4_1`` is a one-hot routing mux of four transmission gates. Select
Sk high passes Dk to Z. An inverter inside the cell makes the PMOS gate signal
``Sk_N`` of each transmission gate, so each select needs one wire. When no
select is high, Z floats, so the mux is a three-state driver of a routing wire.
The mux has no drive of its own: Z is driven by whatever drives the selected
data input, through one transmission gate.

At most one select may be high. Two selects high join two data inputs through
Z, and the Verilog model drives x in that state. The sign-off configuration
declares the legal states to ``signoff`` with a ``legal`` expression.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 22 63

   * - Port
     - Direction
     - Function
   * - D0 to D3
     - input
     - data inputs
   * - S0 to S3
     - input
     - one-hot selects, active high
   * - Z
     - three-state output
     - Dk when only Sk is high, high impedance when no select is high
   * - VDD, VSS
     - supply
     - rails, 1.2 V

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 46

   * - Devices
     - W (um)
     - Fingers
     - Use
   * - MNT0 to MNT3, ``sg13_lv_nmos``
     - 0.80
     - 2 x 0.40
     - pass devices, gate Sk
   * - MPT0 to MPT3, ``sg13_lv_pmos``
     - 0.80
     - 2 x 0.40
     - pass devices, gate Sk_N
   * - MNI0 to MNI3, ``sg13_lv_nmos``
     - 0.30
     - 1
     - select inverters
   * - MPI0 to MPI3, ``sg13_lv_pmos``
     - 0.30
     - 1
     - select inverters

The schematic gives the reasons for these widths. Z carries the diffusion of
all four pass gates, so the pass width trades the on resistance of the
selected gate against the load of the other three, and 0.80 um is a starting
point until the mux is characterised. Each pass device lies past the row's
0.60 um single-finger limit and is drawn as two 0.40 um fingers, which LVS
merges again. The selects are static configuration bits, so their inverters
are at the narrowest contacted width. All gates have L = 0.13 um.

Layout
------

The cell is 13.92 um wide (29 sites) and 3.78 um tall. Its area, as
``signoff`` measures it (``mufar_rmux4_1.area_um2``), is 52.618 um2 in the run
named in :doc:`ci`, which matches 13.92 um x 3.78 um. For comparison, the
kit's ``sg13g2_mux4_1``, which takes two binary selects and drives its output,
is 10.08 um wide.

The cell holds two mirrored groups, each an inverter, two pass gates and an
inverter:

.. code-block:: none

   S0_N [S0] VSS | Z [T0] D0 [T0] Z [T1] D1 [T1] Z | VSS [S1] S1_N  ||  S2_N [S2] VSS | Z [T2] D2 [T2] Z [T3] D3 [T3] Z | VSS [S3] S3_N

The Z nodes of each side join on the outer tracks under and over the
diffusion, which run the width of the pass gates, and Z crosses the channel
once, between T0 and T1. Every rail node reaches its rail by Metal1, so each
outer track hops in Metal2 over the rail drops of the two inner inverters (see
:doc:`layout`). The two fingers of each pass device are bridged by poly under
the Dk wire between them. Sk runs on track 2 from its inverter to its pass
gate, and Sk_N on track 4.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Pin
     - Shape (um)
   * - D0 to D3
     - upright on the data node between the two fingers of each pass gate, at
       x = 2.73, 4.605, 9.45 and 10.845 to 0.30 um further, y = 1.535 to 2.245
   * - S0 to S3
     - along track 2, x = 1.295, 5.615, 8.015 and 11.855 to 0.77 um further,
       y = 1.53 to 1.83
   * - Z
     - upright on the Z link between T0 and T1, x = 3.69 to 3.99,
       y = 1.535 to 2.245

Every pin is 0.30 um wide. The shapes come from the layout built for the run
named in :doc:`ci`.

The layout is drawn by ``cells/mufar_rmux4_1.py`` and is clean in the kit's
DRC deck, abuts itself and the kit's cells, and matches its schematic in LVS
with the folded pass devices merged.

Timing and power
----------------

The figures come from the committed Liberty files (see
:doc:`characterisation` for the limits of a pass-gate arc in static timing).
The ``rebuilt`` check of the run named in :doc:`ci` matched them within 1 %
to the files built in that run. Delays are those of the Verilog model, the table entries at an
input slew of 0.0966 ns and a load of 23.4 fF, at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Arc
     - Rise (ns)
     - Fall (ns)
   * - Dk to Z, Sk high
     - 0.097 to 0.098
     - 0.087
   * - Sk to Z, enable
     - 0.137 to 0.139
     - 0.109
   * - Sk to Z, disable (0 to z and 1 to z)
     - 0.065 to 0.068
     - 0.069 to 0.071

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - capacitance of Dk, select on (fF)
     - 12.1 to 12.2
     - 12.3 to 12.5
   * - capacitance of Sk (fF)
     - 2.83 to 2.90
     - 2.73 to 2.80
   * - capacitance of Z, every select off (fF)
     - 9.38
     - 9.65
   * - leakage, mean of 80 states (pW)
     - 144
     - 962
   * - max_capacitance of Z (pF)
     - 0.3
     - 0.3

Z's max_capacitance is the top of the index, because with an ideal ramp on
Dk its slew stays within 2.5074 ns. Behind a real driver it does not: the
review found 2.68 ns at tt and 4.26 ns at ss behind ``sg13g2_buf_1`` at
0.3 pF.

Bench over temperature
----------------------

The ``rmux4`` bench (:doc:`benches`) holds each select on with its data input
at both levels against the other data inputs at both levels, with Z loading
the A input of one ``mufar_fa28_1``. In the signoff run of the clean-clone CI
run named in :doc:`ci`, ``rmux4_high`` and ``rmux4_low`` are met at every
point, with the worst at tt and 125 C (99.996 % and 99.997 %), and their
150 C twins give 99.992 % and 99.994 %. The same run printed these delays,
from 50 % at the cell pin to 50 % at Z:

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Arc
     - tt, -40 to 150 C (ps)
     - ss, -40 to 150 C (ps)
   * - Dk to Z, rise
     - 58 to 59
     - 98 to 109
   * - Dk to Z, fall
     - 53 to 58
     - 89 to 91
   * - Sk to Z, enable rise
     - 92 to 93
     - 151 to 163
   * - Sk to Z, enable fall
     - 70 to 79
     - 116 to 125

The static power of the cell and its drivers, mean over the 22 states of the
walk, is 7.1 nW at tt and 125 C and 17.2 nW at tt and 150 C.
