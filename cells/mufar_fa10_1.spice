* mufar_fa10_1 thesis full adder with restored outputs
*
* The ten-device adder of the reference thesis (A Low-Power CMOS Full Adder
* Circuit Design, sections 4.5 and 5.2), numbered as there, with the fewest
* devices added that give correct levels at tt, 25 C and ss, 125 C:
*   P   = XNOR(A, B)    M1 to M4, the SERF XNOR, and M13, which pulls P up
*                       from B while A is high, so that P reaches VDD
*   CIN = !CI           M5 and M6
*   SN  = P ? CIN : CI  M8 passes CIN, M7 passes CI
*   CON = P ? AN : CIN  M9 passes AN, M10 passes CIN
*   AN  = !A            M11 and M12
*   S = !SN, CO = !CON  M14 to M17, the output inverters
* The thesis muxes pass CI, CIN and A to true-polarity outputs. Here they
* pass the complements, so that one inverter restores each output.
* doc/cells.rst lists each departure and the level without it.
* Widths: every device at the narrowest contacted width, 0.30 um at
* L = 0.13 um. No sizing run has changed them yet.

.subckt mufar_fa10_1 A B CI S CO VDD VSS
* XNOR of A and B, pulled up from B
XM1 x1p A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM2 P B x1p VDD sg13_lv_pmos w=0.30u l=0.13u
XM3 P B A VSS sg13_lv_nmos w=0.30u l=0.13u
XM4 P A B VSS sg13_lv_nmos w=0.30u l=0.13u
XM13 P AN B VDD sg13_lv_pmos w=0.30u l=0.13u
* inverters on CI and A
XM5 CIN CI VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM6 CIN CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XM11 AN A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM12 AN A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* sum multiplexer
XM7 SN P CI VDD sg13_lv_pmos w=0.30u l=0.13u
XM8 SN P CIN VSS sg13_lv_nmos w=0.30u l=0.13u
* carry multiplexer
XM9 CON P AN VSS sg13_lv_nmos w=0.30u l=0.13u
XM10 CON P CIN VDD sg13_lv_pmos w=0.30u l=0.13u
* output inverters
XM14 S SN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM15 S SN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XM16 CO CON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM17 CO CON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends mufar_fa10_1
