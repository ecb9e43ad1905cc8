* Inverter one grid step under the narrowest contacted width
.subckt narrow_inv A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.295u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends
