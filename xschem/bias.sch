v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm reference, 5 uA per output, start-up, VCM divider} -600 -900 0 0 0.4 0.4 {}
N -440 -500 -420 -500 {lab=pb}
N -380 -530 -380 -550 {lab=VDD}
N -380 -500 -360 -500 {lab=VDD}
N -380 -470 -380 -450 {lab=nb}
N -240 -500 -220 -500 {lab=pb}
N -180 -530 -180 -550 {lab=VDD}
N -180 -500 -160 -500 {lab=VDD}
N -180 -470 -180 -450 {lab=pb}
N -440 -300 -420 -300 {lab=nb}
N -380 -330 -380 -350 {lab=nb}
N -380 -300 -360 -300 {lab=VSS}
N -380 -270 -380 -250 {lab=VSS}
N -240 -300 -220 -300 {lab=nb}
N -180 -330 -180 -350 {lab=pb}
N -180 -300 -160 -300 {lab=VSS}
N -180 -270 -180 -250 {lab=rs}
N -180 -170 -180 -150 {lab=rs,rb1,rb2,rb3}
N -180 -90 -180 -70 {lab=rb1,rb2,rb3,VSS}
N -60 -170 -60 -150 {lab=VSS}
N -60 -90 -60 -70 {lab=VSS}
N -40 -500 -20 -500 {lab=pb}
N 20 -530 20 -550 {lab=VDD}
N 20 -500 40 -500 {lab=VDD}
N 20 -470 20 -450 {lab=IB1}
N 110 -500 130 -500 {lab=pb}
N 170 -530 170 -550 {lab=VDD}
N 170 -500 190 -500 {lab=VDD}
N 170 -470 170 -450 {lab=IB2}
N 260 -500 280 -500 {lab=pb}
N 320 -530 320 -550 {lab=VDD}
N 320 -500 340 -500 {lab=VDD}
N 320 -470 320 -450 {lab=IB3}
N 460 -500 480 -500 {lab=VCM}
N 520 -530 520 -550 {lab=VDD}
N 520 -500 540 -500 {lab=VDD}
N 520 -470 520 -450 {lab=st}
N 460 -300 480 -300 {lab=nb}
N 520 -330 520 -350 {lab=st}
N 520 -300 540 -300 {lab=VSS}
N 520 -270 520 -250 {lab=VSS}
N 610 -300 630 -300 {lab=st}
N 670 -330 670 -350 {lab=pb}
N 670 -300 690 -300 {lab=VSS}
N 670 -270 670 -250 {lab=VSS}
N 850 -550 850 -530 {lab=VDD,vt1,vt2,vt3,vt4,vt5,vt6,vt7}
N 850 -470 850 -450 {lab=vt1,vt2,vt3,vt4,vt5,vt6,vt7,VCM}
N 850 -350 850 -330 {lab=VCM,vl1,vl2,vl3,vl4,vl5,vl6,vl7}
N 850 -270 850 -250 {lab=vl1,vl2,vl3,vl4,vl5,vl6,vl7,VSS}
N 1000 -450 1000 -430 {lab=VSS}
N 1000 -370 1000 -350 {lab=VSS}
N 1000 -250 1000 -230 {lab=VCM}
N 1000 -170 1000 -150 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -500 0 0 {name=M3
l=16u
w=42u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -500 0 0 {name=M4
l=16u
w=42u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -300 0 0 {name=M1
l=8u
w=296u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -300 0 0 {name=M2
l=8u
w=1184u
ng=64
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -180 -120 0 0 {name=RB[1:4]
w=4e-6
l=34.9e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -60 -120 0 0 {name=RBD[1:2]
w=4e-6
l=34.9e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=M5
l=16u
w=42u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -500 0 0 {name=M6
l=16u
w=42u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -500 0 0 {name=M7
l=16u
w=42u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -500 0 0 {name=M8
l=50u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 0 {name=M9
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 -300 0 0 {name=M10
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 850 -500 0 0 {name=RT[1:8]
w=0.5e-6
l=122.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 850 -300 0 0 {name=RL[1:8]
w=0.5e-6
l=122.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1000 -400 0 0 {name=RD[1:2]
w=0.5e-6
l=122.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=C1
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {devices/iopin.sym} -700 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -770 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -680 -740 0 0 {name=p3 lab=IB1}
C {devices/opin.sym} -680 -710 0 0 {name=p4 lab=IB2}
C {devices/opin.sym} -680 -680 0 0 {name=p5 lab=IB3}
C {devices/opin.sym} -680 -650 0 0 {name=p6 lab=VCM}
C {devices/lab_pin.sym} -440 -500 0 0 {name=l1 lab=pb}
C {devices/lab_pin.sym} -380 -550 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -360 -500 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -380 -450 0 1 {name=l4 lab=nb}
C {devices/lab_pin.sym} -240 -500 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} -180 -550 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -160 -500 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} -180 -450 0 1 {name=l8 lab=pb}
C {devices/lab_pin.sym} -440 -300 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} -380 -350 0 1 {name=l10 lab=nb}
C {devices/lab_pin.sym} -360 -300 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -380 -250 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} -240 -300 0 0 {name=l13 lab=nb}
C {devices/lab_pin.sym} -180 -350 0 1 {name=l14 lab=pb}
C {devices/lab_pin.sym} -160 -300 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -180 -250 0 1 {name=l16 lab=rs}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l17 lab=rs,rb1,rb2,rb3}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l18 lab=rb1,rb2,rb3,VSS}
C {devices/lab_pin.sym} -60 -170 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -60 -70 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -40 -500 0 0 {name=l21 lab=pb}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 40 -500 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l24 lab=IB1}
C {devices/lab_pin.sym} 110 -500 0 0 {name=l25 lab=pb}
C {devices/lab_pin.sym} 170 -550 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 190 -500 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 170 -450 0 1 {name=l28 lab=IB2}
C {devices/lab_pin.sym} 260 -500 0 0 {name=l29 lab=pb}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 340 -500 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l32 lab=IB3}
C {devices/lab_pin.sym} 460 -500 0 0 {name=l33 lab=VCM}
C {devices/lab_pin.sym} 520 -550 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 540 -500 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l36 lab=st}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l37 lab=nb}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l38 lab=st}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 610 -300 0 0 {name=l41 lab=st}
C {devices/lab_pin.sym} 670 -350 0 1 {name=l42 lab=pb}
C {devices/lab_pin.sym} 690 -300 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 670 -250 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 850 -550 0 1 {name=l45 lab=VDD,vt1,vt2,vt3,vt4,vt5,vt6,vt7}
C {devices/lab_pin.sym} 850 -450 0 1 {name=l46 lab=vt1,vt2,vt3,vt4,vt5,vt6,vt7,VCM}
C {devices/lab_pin.sym} 850 -350 0 1 {name=l47 lab=VCM,vl1,vl2,vl3,vl4,vl5,vl6,vl7}
C {devices/lab_pin.sym} 850 -250 0 1 {name=l48 lab=vl1,vl2,vl3,vl4,vl5,vl6,vl7,VSS}
C {devices/lab_pin.sym} 1000 -450 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1000 -350 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1000 -250 0 1 {name=l51 lab=VCM}
C {devices/lab_pin.sym} 1000 -150 0 1 {name=l52 lab=VSS}
