* mufar_faserf_1 SERF full adder
*
* The static energy recovery full adder as the reference thesis reviews it
* (A Low-Power CMOS Full Adder Circuit Design, section 4.3.2), ten devices
* with no output restoration:
*   P  = XNOR(A, B)    two series PMOS pull P up, two NMOS pass A and B
*   S  = XNOR(P, CI)   the same four-device XNOR on P and CI
*   CO = P ? A : CI    an NMOS passes A and a PMOS passes CI, both gated by P
* Drawn as published even where a level is wrong. For A = B = 1, P is one
* threshold short of VDD, and the NMOS that it gates passes A a second
* threshold short, so CO ends a 5 ns step at about half of VDD. The sum's
* XNOR passes its high through NMOS devices alone, and the carry mux passes
* a low CI through one PMOS. doc/cells.rst gives the levels.
* Widths: every device at the narrowest contacted width, 0.30 um at
* L = 0.13 um. The sizing loop does not size this cell.

.subckt mufar_faserf_1 A B CI S CO VDD VSS
* XNOR of A and B
XM1 x1p A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM2 P B x1p VDD sg13_lv_pmos w=0.30u l=0.13u
XM3 P B A VSS sg13_lv_nmos w=0.30u l=0.13u
XM4 P A B VSS sg13_lv_nmos w=0.30u l=0.13u
* XNOR of P and CI, the sum
XM5 x2p P VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM6 S CI x2p VDD sg13_lv_pmos w=0.30u l=0.13u
XM7 S CI P VSS sg13_lv_nmos w=0.30u l=0.13u
XM8 S P CI VSS sg13_lv_nmos w=0.30u l=0.13u
* carry multiplexer
XM9 CO P A VSS sg13_lv_nmos w=0.30u l=0.13u
XM10 CO P CI VDD sg13_lv_pmos w=0.30u l=0.13u
.ends mufar_faserf_1
