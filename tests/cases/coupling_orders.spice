* Hand-written stand-in for an extracted biquad, for lepsizer.coupling.
* each coupling written with its nodes in both orders, unequal values
* C(HP, A1-) = 1 + 2 = 3, C(BP, A2-) = 4 + 0.5 = 4.5, C(LP, A1-) = 0.25 + 6 = 6.25 fF
.subckt biquad VDD VSS IN HP BP LP
X0 xA0_n1 n0 xA0_tail VSS sg13_hv_nmos w=5u l=2u
X1 xA0_out1 p0 xA0_tail VSS sg13_hv_nmos w=5u l=2u
X2 HP n1 VSS rppd l=0.10121m w=0.5u b=0
X3 BP n2 VSS rppd l=0.10121m w=0.5u b=0
X4 n1 m1 VSS rppd l=15.52u w=2u b=0
X5 n2 m2 VSS rppd l=15.52u w=2u b=0
Cw0 HP n1 1f
Cw1 n1 HP 2f
Cw2 BP n2 4f
Cw3 n2 BP 0.5f
Cw4 LP m1 0.25f
Cw5 m1 LP 6f
.ends biquad
