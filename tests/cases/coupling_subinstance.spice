* Hand-written stand-in for an extracted biquad, for lepsizer.coupling.
* xA1_n1, xA2_n2 and xA1_m1 are nets inside the op-amps: only Cw0 is a coupling, 1 fF
.subckt biquad VDD VSS IN HP BP LP
X0 xA0_n1 n0 xA0_tail VSS sg13_hv_nmos w=5u l=2u
X1 xA0_out1 p0 xA0_tail VSS sg13_hv_nmos w=5u l=2u
X2 HP n1 VSS rppd l=0.10121m w=0.5u b=0
X3 BP n2 VSS rppd l=0.10121m w=0.5u b=0
X4 n1 m1 VSS rppd l=15.52u w=2u b=0
X5 n2 m2 VSS rppd l=15.52u w=2u b=0
X6 xA1_n1 xA1_n1 VDD VDD sg13_hv_pmos w=5u l=1u
Cw0 HP n1 1f
Cw1 HP xA1_n1 20f
Cw2 BP xA2_n2 30f
Cw3 LP xA1_m1 40f
Cw4 xA1_n1__a_10_20t1 HP 50f
.ends biquad
