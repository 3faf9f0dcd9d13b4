** hand-written: a top cell with two instances of a cell of ours
.subckt top VDD VSS IN OUT
xA VDD VSS IN mid buffer
xB VDD VSS mid OUT buffer
XR1 IN OUT VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
.ends
.subckt buffer VDD VSS A Y
XM1 Y A VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
