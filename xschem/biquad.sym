v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 -80 0 -60 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=HP dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=BP dir=out}
B 5 77.5 37.5 82.5 42.5 {name=LP dir=out}
T {@symname} -30 -66 0 0 0.25 0.25 {}
T {@name} -50 52 0 0 0.2 0.2 {}
T {VDD} 4 -96 0 0 0.15 0.15 {}
T {VSS} 4 84 0 0 0.15 0.15 {}
T {IN} -56 -6 0 0 0.15 0.15 {}
T {HP} 40 -46 0 0 0.15 0.15 {}
T {BP} 40 -6 0 0 0.15 0.15 {}
T {LP} 40 34 0 0 0.15 0.15 {}
