* toy_stuck: Y follows A but stops at 0.3 VDD while B is high; Z follows B up to 0.3 VDD only

.subckt toy_stuck A B Y Z VDD VSS
CA A VSS 2f
CB B VSS 2f
BY ny VSS V = V(A,VSS) * (1 - 0.7 * V(B,VSS) / V(VDD,VSS))
RY ny Y 2k
BZ nz VSS V = 0.3 * V(B,VSS)
RZ nz Z 2k
.ends toy_stuck
