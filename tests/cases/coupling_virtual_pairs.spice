* Hand-written stand-in for an extracted biquad, for lepsizer.coupling.
* HP into A2-, and A0- into A1- and A2-, each written in both orders, unequal values
* C(HP, A2-) = 3 + 10.5 = 13.5, C(A0-, A1-) = 0.5 + 1 = 1.5, C(A0-, A2-) = 2 + 0.25 = 2.25 fF
.subckt biquad VDD VSS IN HP BP LP
X0 xA0_n1 n0 xA0_tail VSS sg13_hv_nmos w=5u l=2u
X1 xA0_out1 p0 xA0_tail VSS sg13_hv_nmos w=5u l=2u
X2 HP n1 VSS rppd l=0.10121m w=0.5u b=0
X3 BP n2 VSS rppd l=0.10121m w=0.5u b=0
X4 n1 m1 VSS rppd l=15.52u w=2u b=0
X5 n2 m2 VSS rppd l=15.52u w=2u b=0
X6 LP m1 VSS rppd l=15.52u w=2u b=0
Cw0 HP m2 3f
Cw1 n2 HP 10.5f
Cw2 n0 n1 0.5f
Cw3 m1 n0 1f
Cw4 n0 m2 2f
Cw5 n2 n0 0.25f
.ends biquad
