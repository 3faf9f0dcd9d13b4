* Hand-written stand-in for the biquad as Magic extracts it with parasitics, for lepsizer.coupling.
* C(HP, A1-) = 1.2 + 0.3 + 0.2 = 1.7 fF, C(BP, A2-) = 0.8 + 0.4 = 1.2 fF, C(LP, A1-) = 2.5 + 1.1 = 3.6 fF
* net = 3.6 - 1.7 - 1.2 = 0.7 fF
* wiring n0 = 1.5 + 0.5 = 2.0, p0 = 0.75 + 1.5 = 2.25, A1- = 12.65, A2- = 4.05 fF
* C(BP, A1-) = 3 fF, C(LP, A2-) = 0.6 fF, C(LP, n0) = 0.5 fF, C(HP, n0) = 0, inner nodes of R8 1.0 fF, of R9 none
* The op-amp's own n1, here and as xA1_n1 below, is not A1-.
.subckt opamp VDD VSS INP INN OUT IBIAS
X0 n1 INN tail VSS sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=2u pre_layout=0
Cw0 n1 OUT 9.99e-15
.ends opamp

.subckt biquad VDD VSS IN HP BP LP
X0 xA0_n1 n0 xA0_tail VSS sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=2u pre_layout=0
X1 xA0_out1 p0 xA0_tail VSS sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=2u pre_layout=0
X2 xA1_n1 n1__a_1504_4161t0 xA1_tail VSS sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=2u pre_layout=0
X3 xA2_n1 n2 xA2_tail VSS sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=2u pre_layout=0
X4 IN p0 VSS rppd l=0.19434m w=1u b=0
X5 HP n0 VSS rppd l=98.19u w=0.5u b=0
X6 LP n0 VSS rppd l=98.19u w=0.5u b=0
X7 HP r8_1 VSS rppd l=0.10121m w=0.5u b=0
X16 r8_1 n1 VSS rppd l=0.10121m w=0.5u b=0
X8 BP n2 VSS rppd l=0.10121m w=0.5u b=0
X9 n1 m1 VSS rppd l=15.52u w=2u b=0
X10 n2 m2 VSS rppd l=15.52u w=2u b=0
X11 m1 BP cap_cmim l=20u w=20u
X12 m2 LP cap_cmim l=20u w=20u
X13 n0 LP cap_cmim l=10.95u w=10.95u
Rw0 n1 n1__a_1504_4161t0 12.5
Cw0 HP n1 1.2e-15
Cw1 n1__a_1504_4161t0 HP 0.3f
Cw2 HP m1 200a
Cw3 BP n2 0.0008p
Cw4 m2 BP 0.4e-15
Cw5 LP n1 2.5f
Cw6 m1 LP 1.1f
Cw7 xA1_n1 HP 5f
Cw8 n1 VSS 4f
* within A1-, so neither a coupling nor wiring
Cw9 n1 m1 7f
Cw10 m1 BP 3f
Cw11 n2 VSS 2f
Cw12 n1 n2 0.25f
Cw13 n0 VSS 1.5f
Cw14 n0 LP 0.5f
Cw15 p0 IN 0.75f
Cw16 p0 VSS 1.5f
Cw17 LP
+ n2 0.6f
Cw18 r8_1 VSS 0.9f
Cw19 r8_1 n1 0.1f
.ends biquad
