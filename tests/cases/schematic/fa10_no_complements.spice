* mufar_fa10_1 passing CI, CIN and A, 21 devices

.subckt fa10_no_complements A B CI S CO VDD VSS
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
* sum multiplexer, true polarity
XM7 ST P CIN VDD sg13_lv_pmos w=0.30u l=0.13u
XM8 ST P CI VSS sg13_lv_nmos w=0.30u l=0.13u
* carry multiplexer, true polarity
XM9 COT P A VSS sg13_lv_nmos w=0.30u l=0.13u
XM10 COT P CI VDD sg13_lv_pmos w=0.30u l=0.13u
* inverter pairs on S and CO
XM14 SN ST VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM15 SN ST VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMSP2 S SN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMSN2 S SN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XM16 CON COT VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM17 CON COT VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMCP2 CO CON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMCN2 CO CON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends fa10_no_complements
