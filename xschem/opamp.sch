v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller op-amp, 5 uA IBIAS, tail 10 uA, second stage 25 uA} -400 -700 0 0 0.4 0.4 {}
N -200 -400 -180 -400 {lab=n1}
N -140 -430 -140 -450 {lab=VDD}
N -140 -400 -120 -400 {lab=VDD}
N -140 -370 -140 -350 {lab=n1}
N 0 -400 20 -400 {lab=n1}
N 40 -430 40 -450 {lab=VDD}
N 40 -400 60 -400 {lab=VDD}
N 40 -370 40 -350 {lab=out1}
N -200 -250 -180 -250 {lab=INN}
N -140 -280 -140 -300 {lab=n1}
N -140 -250 -120 -250 {lab=VSS}
N -140 -220 -140 -200 {lab=tail}
N 0 -250 20 -250 {lab=INP}
N 40 -280 40 -300 {lab=out1}
N 40 -250 60 -250 {lab=VSS}
N 40 -220 40 -200 {lab=tail}
N -360 -100 -340 -100 {lab=IBIAS}
N -300 -130 -300 -150 {lab=IBIAS}
N -300 -100 -280 -100 {lab=VSS}
N -300 -70 -300 -50 {lab=VSS}
N -140 -100 -120 -100 {lab=IBIAS}
N -100 -130 -100 -150 {lab=tail}
N -100 -100 -80 -100 {lab=VSS}
N -100 -70 -100 -50 {lab=VSS}
N 240 -100 260 -100 {lab=IBIAS}
N 280 -130 280 -150 {lab=OUT}
N 280 -100 300 -100 {lab=VSS}
N 280 -70 280 -50 {lab=VSS}
N 240 -400 260 -400 {lab=out1}
N 280 -430 280 -450 {lab=VDD}
N 280 -400 300 -400 {lab=VDD}
N 280 -370 280 -350 {lab=OUT}
N 140 -330 140 -310 {lab=out1}
N 140 -250 140 -230 {lab=cz}
N 140 -200 140 -180 {lab=cz}
N 140 -120 140 -100 {lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -400 0 0 {name=M3
l=2u
w=80u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -400 0 0 {name=M4
l=2u
w=80u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -250 0 0 {name=M1
l=2u
w=60u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -250 0 0 {name=M2
l=2u
w=60u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 -100 0 0 {name=M7
l=4u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -100 0 0 {name=M5
l=4u
w=16u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -100 0 0 {name=M8
l=4u
w=40u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -400 0 0 {name=M6
l=1u
w=150u
ng=30
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 140 -280 0 0 {name=R1
w=0.5e-6
l=13e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 140 -150 0 0 {name=C1
model=cap_cmim
w=35e-6
l=35e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -200 -400 0 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} -140 -450 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -120 -400 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -140 -350 0 0 {name=l4 lab=n1}
C {devices/lab_pin.sym} 0 -400 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} 40 -450 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 60 -400 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 40 -350 0 1 {name=l8 lab=out1}
C {devices/lab_pin.sym} -200 -250 0 0 {name=l9 lab=INN}
C {devices/lab_pin.sym} -140 -300 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} -120 -250 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -140 -200 0 0 {name=l12 lab=tail}
C {devices/lab_pin.sym} 0 -250 0 0 {name=l13 lab=INP}
C {devices/lab_pin.sym} 40 -300 0 1 {name=l14 lab=out1}
C {devices/lab_pin.sym} 60 -250 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 40 -200 0 1 {name=l16 lab=tail}
C {devices/lab_pin.sym} -360 -100 0 0 {name=l17 lab=IBIAS}
C {devices/lab_pin.sym} -300 -150 0 0 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -300 -50 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -140 -100 0 0 {name=l21 lab=IBIAS}
C {devices/lab_pin.sym} -100 -150 0 1 {name=l22 lab=tail}
C {devices/lab_pin.sym} -80 -100 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -100 -50 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l25 lab=IBIAS}
C {devices/lab_pin.sym} 280 -150 0 1 {name=l26 lab=OUT}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 280 -50 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 240 -400 0 0 {name=l29 lab=out1}
C {devices/lab_pin.sym} 280 -450 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 300 -400 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 280 -350 0 1 {name=l32 lab=OUT}
C {devices/lab_pin.sym} 140 -330 0 1 {name=l33 lab=out1}
C {devices/lab_pin.sym} 140 -230 0 1 {name=l34 lab=cz}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l35 lab=cz}
C {devices/lab_pin.sym} 140 -100 0 1 {name=l36 lab=OUT}
C {devices/iopin.sym} -500 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -570 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -480 -530 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -480 -500 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -520 -470 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -480 -440 0 0 {name=p6 lab=IBIAS}
