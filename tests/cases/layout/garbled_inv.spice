* Inverter with a line the reader cannot take
.subckt garbled_inv A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
R1 Y A 1k
.ends
