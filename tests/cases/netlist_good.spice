.subckt opamp VDD VSS INP INN OUT IBIAS
XM1 n1 INN tail VSS sg13_hv_nmos w=60u l=2u ng=12 m=1
XR1 out1 cz VSS rppd w=0.5e-6 l=16e-6 m=1 b=0
XC1 cz OUT cap_cmim w=36e-6 l=36e-6 m=1
.ends
