* Inverter one sizing step past the single-finger limit
.subckt fold_inv A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.65u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=0.70u l=0.13u
.ends
