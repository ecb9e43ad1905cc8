* Inverter whose n device carries m=2
.subckt multiplied_inv A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u m=2
XMP1 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends
