* Hand-written stand-in for an extracted biquad with "rc" parasitics, for lepsizer.coupling.
* pieces of HP and n1: C(HP, A1-) = 1 + 2 + 4 + 8 = 15 fF
* pieces of BP and m2: C(BP, A2-) = 0.5 + 0.25 = 0.75 fF
.subckt biquad VDD VSS IN HP BP LP
X0 xA0_n1 n0 xA0_tail VSS sg13_hv_nmos w=5u l=2u
X1 xA0_out1 p0 xA0_tail VSS sg13_hv_nmos w=5u l=2u
X2 HP n1 VSS rppd l=0.10121m w=0.5u b=0
X3 BP n2 VSS rppd l=0.10121m w=0.5u b=0
X4 n1 m1 VSS rppd l=15.52u w=2u b=0
X5 n2 m2 VSS rppd l=15.52u w=2u b=0
Rw0 n1 n1__a_1504_4161t6 12.5
Rw1 HP HP__label3xt0 3.1
Cw0 HP n1 1f
Cw1 HP__label3xt0 n1 2f
Cw2 HP n1__a_1504_4161t6 4f
Cw3 n1__a_1504_4161n2 HP__label3xt7 8f
Cw4 BP__label4xt1 m2__a_800_12t3 0.5f
Cw5 m2__a_800_12t3 BP 0.25f
.ends biquad
