* toy_creep: Y follows A up to 0.9 VDD, so a high Y never enters the settle band

.subckt toy_creep A Y VDD VSS
CA A VSS 2f
BY ny VSS V = 0.9 * V(A,VSS)
RY ny Y 2k
.ends toy_creep
