* Thesis adder with two inverters on each output, 14 devices

.subckt thesis_output_pairs A B CI S CO VDD VSS
* XNOR of A and B
XM1 x1p A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM2 P B x1p VDD sg13_lv_pmos w=0.30u l=0.13u
XM3 P B A VSS sg13_lv_nmos w=0.30u l=0.13u
XM4 P A B VSS sg13_lv_nmos w=0.30u l=0.13u
* inverter on CI
XM5 CIN CI VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XM6 CIN CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* sum multiplexer
XM7 ST P CIN VDD sg13_lv_pmos w=0.30u l=0.13u
XM8 ST P CI VSS sg13_lv_nmos w=0.30u l=0.13u
* carry multiplexer
XM9 COT P A VSS sg13_lv_nmos w=0.30u l=0.13u
XM10 COT P CI VDD sg13_lv_pmos w=0.30u l=0.13u
* inverter pairs on S and CO
XMSP1 SB ST VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMSN1 SB ST VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMSP2 S SB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMSN2 S SB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMCP1 COB COT VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMCN1 COB COT VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMCP2 CO COB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMCN2 CO COB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends thesis_output_pairs
