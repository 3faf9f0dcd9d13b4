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
L 4 60 -80 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 180 0 200 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 -80 120 -60 120 {}
L 4 -80 140 -60 140 {}
L 4 -80 160 -60 160 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=HP dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=BP dir=out}
B 5 77.5 37.5 82.5 42.5 {name=LP dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=T0 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=T1 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=T2 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=T3 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=T4 dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=T5 dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=T6 dir=in}
T {@symname} -30 -66 0 0 0.25 0.25 {}
T {@name} -50 152 0 0 0.2 0.2 {}
T {VDD} 4 -96 0 0 0.15 0.15 {}
T {VSS} 4 184 0 0 0.15 0.15 {}
T {IN} -56 -6 0 0 0.15 0.15 {}
T {HP} 40 -46 0 0 0.15 0.15 {}
T {BP} 40 -6 0 0 0.15 0.15 {}
T {LP} 40 34 0 0 0.15 0.15 {}
T {T0} -56 34 0 0 0.15 0.15 {}
T {T1} -56 54 0 0 0.15 0.15 {}
T {T2} -56 74 0 0 0.15 0.15 {}
T {T3} -56 94 0 0 0.15 0.15 {}
T {T4} -56 114 0 0 0.15 0.15 {}
T {T5} -56 134 0 0 0.15 0.15 {}
T {T6} -56 154 0 0 0.15 0.15 {}
