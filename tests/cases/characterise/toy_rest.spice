* toy_rest: Z follows A to 0.3 VDD through 100 MOhm and 1 pF, and Y follows B through a resistance set by Z

* Y is slower while Z stands high
.subckt toy_rest_slow A B Y Z VDD VSS
CA A VSS 2f
CB B VSS 2f
BZ nz VSS V = 0.3 * V(A,VSS)
RZ nz Z 100Meg
CZ Z VSS 1p
BY ny VSS V = V(B,VSS)
BR ny Y I = V(ny,Y) / (2k * (1 + 9 * V(Z,VSS) / V(VDD,VSS)))
.ends toy_rest_slow

* Y is slower while A is high and Z low
.subckt toy_rest_fast A B Y Z VDD VSS
CA A VSS 2f
CB B VSS 2f
BZ nz VSS V = 0.3 * V(A,VSS)
RZ nz Z 100Meg
CZ Z VSS 1p
BY ny VSS V = V(B,VSS)
BR ny Y I = V(ny,Y) / (2k * (1 + 2.7 * V(A,VSS) / V(VDD,VSS) * (1 - V(Z,VSS) / (0.3 * V(VDD,VSS)))))
.ends toy_rest_fast

* Y barely moves while Z stands high
.subckt toy_rest_stall A B Y Z VDD VSS
CA A VSS 2f
CB B VSS 2f
BZ nz VSS V = 0.3 * V(A,VSS)
RZ nz Z 100Meg
CZ Z VSS 1p
BY ny VSS V = V(B,VSS)
BR ny Y I = V(ny,Y) / (2k * exp(40 * V(Z,VSS) / V(VDD,VSS)))
.ends toy_rest_stall
