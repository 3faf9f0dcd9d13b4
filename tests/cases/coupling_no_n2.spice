* Hand-written stand-in for an extracted biquad, for lepsizer.coupling.
* A2- is named r9_16 here, so net n2 is missing
.subckt biquad VDD VSS IN HP BP LP
X0 xA0_n1 n0 xA0_tail VSS sg13_hv_nmos w=5u l=2u
X1 xA0_out1 p0 xA0_tail VSS sg13_hv_nmos w=5u l=2u
X2 HP n1 VSS rppd l=0.10121m w=0.5u b=0
X3 BP r9_16 VSS rppd l=0.10121m w=0.5u b=0
X4 n1 m1 VSS rppd l=15.52u w=2u b=0
X5 r9_16 m2 VSS rppd l=15.52u w=2u b=0
Cw0 HP n1 1f
Cw1 BP r9_16 2f
.ends biquad
