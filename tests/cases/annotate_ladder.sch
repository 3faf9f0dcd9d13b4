v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -60 0 -40 {lab=A}
N 0 20 0 40 {lab=B}
C {sg13g2_pr/rppd.sym} 0 -10 0 0 {name=RB[1:8]
w=0.5e-6
l=13e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 0 40 0 0 {name=l2 lab=B}
