* Thesis adder as reconstructed, 10 devices

.subckt thesis A B CI S CO VDD VSS
* XNOR of A and B
XM1 x1p A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM2 P B x1p VDD sg13_lv_pmos w=0.30u l=0.13u
XM3 P B A VSS sg13_lv_nmos w=0.30u l=0.13u
XM4 P A B VSS sg13_lv_nmos w=0.30u l=0.13u
* inverter on CI
XM5 CIN CI VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM6 CIN CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* sum multiplexer
XM7 S P CIN VDD sg13_lv_pmos w=0.30u l=0.13u
XM8 S P CI VSS sg13_lv_nmos w=0.30u l=0.13u
* carry multiplexer
XM9 CO P A VSS sg13_lv_nmos w=0.30u l=0.13u
XM10 CO P CI VDD sg13_lv_pmos w=0.30u l=0.13u
.ends thesis
