.subckt opamp VDD VSS INP INN OUT IBIAS
XM1 n1 INN tail VSS sg13_hv_nmos w=60u l=2u ng=12 m=1
XM2 out1 INP tail VSS sg13_hv_nmos w=60u l=2u ng=? m=1
.ends
