* mufar_rmux4_1 one-hot transmission-gate routing mux
*
* No sizing run has changed these widths yet.
* Pass devices: 0.80 um each, n and p alike. Z carries the diffusion of all
* four gates, so the pass width trades the on resistance of the selected
* gate against the load of the three others; 0.80 um is a starting point
* until the characteriser measures the mux. It lies past the row's 0.60 um
* single-finger limit, so the layout draws each pass device as two 0.40 um
* fingers.
* Select inverters: 0.30 um, the narrowest contacted width, because the
* selects are static configuration bits and only the p gates of one pair load
* each inverter.
* Two selects high at once short two data inputs through Z; that state is
* outside the legal inputs.

.subckt mufar_rmux4_1 D0 D1 D2 D3 S0 S1 S2 S3 Z VDD VSS
* select inverters
XMNI0 S0_N S0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMPI0 S0_N S0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMNI1 S1_N S1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMPI1 S1_N S1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMNI2 S2_N S2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMPI2 S2_N S2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMNI3 S3_N S3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMPI3 S3_N S3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* transmission gates
XMNT0 D0 S0 Z VSS sg13_lv_nmos w=0.80u l=0.13u
XMPT0 D0 S0_N Z VDD sg13_lv_pmos w=0.80u l=0.13u
XMNT1 D1 S1 Z VSS sg13_lv_nmos w=0.80u l=0.13u
XMPT1 D1 S1_N Z VDD sg13_lv_pmos w=0.80u l=0.13u
XMNT2 D2 S2 Z VSS sg13_lv_nmos w=0.80u l=0.13u
XMPT2 D2 S2_N Z VDD sg13_lv_pmos w=0.80u l=0.13u
XMNT3 D3 S3 Z VSS sg13_lv_nmos w=0.80u l=0.13u
XMPT3 D3 S3_N Z VDD sg13_lv_pmos w=0.80u l=0.13u
.ends mufar_rmux4_1
