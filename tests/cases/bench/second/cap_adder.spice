* Capacitor adder
.subckt cap_adder A B CI S CO VDD VSS
CA A VSS 20f
RS S VSS 1G
RCO CO VSS 1G
.ends cap_adder
