* mufar_fa10_1 without the inverter on A, 16 devices

.subckt fa10_no_a_inverter A B CI S CO VDD VSS
* XNOR of A and B
* M13 goes with the inverter, because AN was its gate.
XM1 x1p A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM2 P B x1p VDD sg13_lv_pmos w=0.30u l=0.13u
XM3 P B A VSS sg13_lv_nmos w=0.30u l=0.13u
XM4 P A B VSS sg13_lv_nmos w=0.30u l=0.13u
* inverter on CI
XM5 CIN CI VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM6 CIN CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* sum multiplexer
XM7 SN P CI VDD sg13_lv_pmos w=0.30u l=0.13u
XM8 SN P CIN VSS sg13_lv_nmos w=0.30u l=0.13u
* carry multiplexer, true polarity
XM9 COT P A VSS sg13_lv_nmos w=0.30u l=0.13u
XM10 COT P CI VDD sg13_lv_pmos w=0.30u l=0.13u
* output inverter on S
XM14 S SN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM15 S SN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* inverter pair on CO
XM16 CON COT VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM17 CON COT VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMCP2 CO CON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMCN2 CO CON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends fa10_no_a_inverter
