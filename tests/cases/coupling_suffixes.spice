* Hand-written stand-in for an extracted biquad, for lepsizer.coupling.
* the same kind of figure in several forms: HP-n1 1.5 fF, BP-n2 2.5 fF, LP-n1 3.5 fF,
* n0 4.5 fF, p0 5.5 fF, A2- also 0.5 fF to VSS
.subckt biquad VDD VSS IN HP BP LP
X0 xA0_n1 n0 xA0_tail VSS sg13_hv_nmos w=5u l=2u
X1 xA0_out1 p0 xA0_tail VSS sg13_hv_nmos w=5u l=2u
X2 HP n1 VSS rppd l=0.10121m w=0.5u b=0
X3 BP n2 VSS rppd l=0.10121m w=0.5u b=0
X4 n1 m1 VSS rppd l=15.52u w=2u b=0
X5 n2 m2 VSS rppd l=15.52u w=2u b=0
Cw0 HP n1 1.5e-15
Cw1 BP n2 2.5f
Cw2 LP n1 0.0035p
Cw3 n0 VSS 4500a
Cw4 p0 VSS 5.5fF
Cw5 n2 VSS 0.5E-15
.ends biquad
