* Hand-written stand-in for a trimmed biquad as Magic extracts it, for lepsizer.coupling.
* R8 runs through the segment nodes of trim cell xT1; R9 is a plain chain.
* Segment nodes: tap0 2 fF to VSS, tap3 0.5 fF to T3, F 1 fF to HP, the others none.
* 5 fF between tap0 and tap1 lies across a segment and counts nowhere. Inner node r_1 0.9 fF.
.subckt biquad VDD VSS IN HP BP LP T0 T1 T2 T3 T4 T5 T6
X4 IN p0 VSS rppd l=0.19434m w=1u b=0
X5 HP n0 VSS rppd l=98.19u w=0.5u b=0
X6 LP n0 VSS rppd l=98.19u w=0.5u b=0
X7 HP xt1_r_1 VSS rppd l=97.26u w=0.5u b=0
X20 xt1_r_1 xt1_f VSS rppd l=97.26u w=0.5u b=0
X21 xt1_f xt1_tap5 VSS rppd l=97.26u w=0.5u b=0
X22 xt1_tap5 xt1_tap4 VSS rppd l=97.26u w=0.5u b=0
X23 xt1_tap4 xt1_tap3 VSS rppd l=97.26u w=0.5u b=0
X24 xt1_tap3 xt1_tap2 VSS rppd l=48.49u w=0.5u b=0
X25 xt1_tap2 xt1_tap1 VSS rppd l=24.11u w=0.5u b=0
X26 xt1_tap1 xt1_tap0 VSS rppd l=11.92u w=0.5u b=0
X27 xt1_tap0 n1 VSS rppd l=5.82u w=0.5u b=0
X30 xt1_tap0 T0 n1 VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=4.96u l=0.45u pre_layout=0
X8 BP n2 VSS rppd l=0.10121m w=0.5u b=0
X9 n1 m1 VSS rppd l=15.52u w=2u b=0
X10 n2 m2 VSS rppd l=15.52u w=2u b=0
X11 m1 BP cap_cmim l=20u w=20u
X12 m2 LP cap_cmim l=20u w=20u
X13 n0 LP cap_cmim l=10.95u w=10.95u
Cw0 xt1_tap0 VSS 2f
Cw1 xt1_tap0 xt1_tap1 5f
Cw2 xt1_tap3 T3 0.5f
Cw3 HP xt1_f 1f
Cw4 xt1_r_1 VSS 0.9f
.ends biquad
