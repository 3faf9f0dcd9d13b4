* Hand-written stand-in for an extracted biquad, for lepsizer.coupling.
* three capacitors between HP and n1: 1.5 + 2.25 + 0.125 = 3.875 fF
.subckt biquad VDD VSS IN HP BP LP
X0 xA0_n1 n0 xA0_tail VSS sg13_hv_nmos w=5u l=2u
X1 xA0_out1 p0 xA0_tail VSS sg13_hv_nmos w=5u l=2u
X2 HP n1 VSS rppd l=0.10121m w=0.5u b=0
X3 BP n2 VSS rppd l=0.10121m w=0.5u b=0
X4 n1 m1 VSS rppd l=15.52u w=2u b=0
X5 n2 m2 VSS rppd l=15.52u w=2u b=0
Cw0 HP n1 1.5f
Cw1 HP n1 2.25f
Cw2 HP n1 0.125f
.ends biquad
