.subckt opamp VDD VSS INP INN OUT IBIAS
XM1 n1 INN tail VSS nokit_nmos w=60u l=2u ng=12 m=1
.ends
