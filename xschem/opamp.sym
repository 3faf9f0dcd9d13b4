v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -30 {}
L 4 0 30 0 60 {}
L 4 -40 -80 -40 -50 {}
L 4 -54 -20 -46 -20 {}
L 4 -50 -24 -50 -16 {}
L 4 -54 20 -46 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -42.5 -82.5 -37.5 -77.5 {name=IBIAS dir=in}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} 20 -40 0 0 0.2 0.2 {}
T {INP} -76 -34 0 0 0.15 0.15 {}
T {INN} -76 6 0 0 0.15 0.15 {}
T {OUT} 64 -14 0 0 0.15 0.15 {}
T {VDD} 4 -64 0 0 0.15 0.15 {}
T {VSS} 4 52 0 0 0.15 0.15 {}
T {IBIAS} -36 -84 0 0 0.15 0.15 {}
