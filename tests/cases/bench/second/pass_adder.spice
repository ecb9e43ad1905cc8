* Pass device adder

* S follows A through an NMOS pass device, which leaves P a threshold below VDD after A
* rises, so the first inverter conducts until P creeps up by subthreshold current.
.subckt pass_adder A B CI S CO VDD VSS

* pass device
XPASS A VDD P VSS sg13_lv_nmos w=0.30u l=0.13u

* S buffer
XSN1 SN P VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XSP1 SN P VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XSN2 S SN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XSP2 S SN VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* CO buffer
XCN1 CON CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XCP1 CON CI VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XCN2 CO CON VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XCP2 CO CON VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends pass_adder
