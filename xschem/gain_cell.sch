v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain cell, written by friar-ladder schematic from the sizes} -200 -500 0 0 0.4 0.4 {}
C {iopin.sym} -600 -360 0 1 {name=p1 lab=G}
C {iopin.sym} -600 -320 0 1 {name=p2 lab=D}
C {iopin.sym} -600 -280 0 1 {name=p3 lab=VCAS}
C {iopin.sym} -600 -240 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=99u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=mid1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {inductor2.sym} 240 0 0 0 {name=Lm
spiceprefix=X
w=17e-6
s=2.1e-6
d=73.14e-6
nr_r=1
}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=mid2}
C {lab_pin.sym} 240 30 0 0 {name=l6 lab=mid1}
C {lab_pin.sym} 270 30 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M2
l=0.13u
w=99u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 1 {name=l8 lab=D}
C {lab_pin.sym} 460 0 0 0 {name=l9 lab=cg}
C {lab_pin.sym} 500 30 0 1 {name=l10 lab=mid2}
C {lab_pin.sym} 500 0 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R1
w=1e-6
l=3.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 -30 0 0 {name=l12 lab=VCAS}
C {lab_pin.sym} 720 30 0 0 {name=l13 lab=cg}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C1
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 960 -30 0 0 {name=l14 lab=cg}
C {lab_pin.sym} 960 30 0 0 {name=l15 lab=VSS}
