* mufar_fa10_1 without the inverter on CO, 15 devices

.subckt fa10_no_co_inverter A B CI S CO VDD VSS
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
* carry multiplexer, true polarity
XM9 CO P A VSS sg13_lv_nmos w=0.30u l=0.13u
XM10 CO P CI VDD sg13_lv_pmos w=0.30u l=0.13u
* output inverter on S
XM14 S SN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM15 S SN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends fa10_no_co_inverter
