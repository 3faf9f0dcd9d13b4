.subckt opamp VDD VSS INP INN OUT IBIAS
XM1 n1 INN net3 VSS sg13_hv_nmos w=60u l=2u ng=12 m=1
.ends
