* mufar_fa28_1 mirror full adder
*
* Conventional 28-device mirror adder: a carry stage and a sum stage whose
* p networks mirror the n networks, then an inverter on each stage's output,
* so that S and CO come out in true polarity like every Mufar adder.
*   con = !(A B + CI (A + B))
*   sn  = !(A B CI + con (A + B + CI))
* Widths: every device at the narrowest contacted width, 0.30 um at
* L = 0.13 um, the sizing loop's starting point. No sizing run has changed
* them yet.

.subckt mufar_fa28_1 A B CI S CO VDD VSS
* carry stage
XMN1 x1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN2 con B x1 VSS sg13_lv_nmos w=0.30u l=0.13u
XMN3 y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN4 y B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN5 con CI y VSS sg13_lv_nmos w=0.30u l=0.13u
XMP1 x1p A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP2 con B x1p VDD sg13_lv_pmos w=0.30u l=0.13u
XMP3 yp A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP4 yp B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP5 con CI yp VDD sg13_lv_pmos w=0.30u l=0.13u
* sum stage
XMN6 z1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN7 z2 B z1 VSS sg13_lv_nmos w=0.30u l=0.13u
XMN8 sn CI z2 VSS sg13_lv_nmos w=0.30u l=0.13u
XMN9 w A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN10 w B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN11 w CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN12 sn con w VSS sg13_lv_nmos w=0.30u l=0.13u
XMP6 z1p A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP7 z2p B z1p VDD sg13_lv_pmos w=0.30u l=0.13u
XMP8 sn CI z2p VDD sg13_lv_pmos w=0.30u l=0.13u
XMP9 wp A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP10 wp B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP11 wp CI VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP12 sn con wp VDD sg13_lv_pmos w=0.30u l=0.13u
* output inverters
XMN13 CO con VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP13 CO con VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMN14 S sn VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP14 S sn VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends mufar_fa28_1
