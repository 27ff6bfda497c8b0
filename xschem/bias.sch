v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias cell, written by friar-ladder schematic from the sizes} -200 -500 0 0 0.4 0.4 {}
C {iopin.sym} -600 -360 0 1 {name=p1 lab=VDD}
C {iopin.sym} -600 -320 0 1 {name=p2 lab=VDL}
C {iopin.sym} -600 -280 0 1 {name=p3 lab=HOLD}
C {iopin.sym} -600 -240 0 1 {name=p4 lab=VGB}
C {iopin.sym} -600 -200 0 1 {name=p5 lab=VCAS}
C {iopin.sym} -600 -160 0 1 {name=p6 lab=VLINE}
C {iopin.sym} -600 -120 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=P1
l=0.5u
w=50u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=c1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=c1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=P2
l=0.5u
w=50u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 30 0 1 {name=l5 lab=b}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=c1}
C {lab_pin.sym} 260 -30 0 1 {name=l7 lab=VDL}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VDL}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=b}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=b}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=Q2_1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=c1}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=e2}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Q2_2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 -30 0 1 {name=l17 lab=c1}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 980 30 0 1 {name=l19 lab=e2}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q2_3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=c1}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=b}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=e2}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 0 0 0 {name=Q2_4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1460 -30 0 1 {name=l25 lab=c1}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=b}
C {lab_pin.sym} 1460 30 0 1 {name=l27 lab=e2}
C {lab_pin.sym} 1460 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=Q2_5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1700 -30 0 1 {name=l29 lab=c1}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=b}
C {lab_pin.sym} 1700 30 0 1 {name=l31 lab=e2}
C {lab_pin.sym} 1700 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q2_6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=c1}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=b}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=e2}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 200 0 0 {name=Q2_7
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 170 0 1 {name=l37 lab=c1}
C {lab_pin.sym} 220 200 0 0 {name=l38 lab=b}
C {lab_pin.sym} 260 230 0 1 {name=l39 lab=e2}
C {lab_pin.sym} 260 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 200 0 0 {name=Q2_8
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 170 0 1 {name=l41 lab=c1}
C {lab_pin.sym} 460 200 0 0 {name=l42 lab=b}
C {lab_pin.sym} 500 230 0 1 {name=l43 lab=e2}
C {lab_pin.sym} 500 200 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=R1
w=2e-6
l=3.87e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 170 0 0 {name=l45 lab=e2}
C {lab_pin.sym} 720 230 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=P6
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 230 0 1 {name=l47 lab=s}
C {lab_pin.sym} 940 200 0 0 {name=l48 lab=HOLD}
C {lab_pin.sym} 980 170 0 1 {name=l49 lab=VDL}
C {lab_pin.sym} 980 200 0 1 {name=l50 lab=VDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=N4
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 1 {name=l51 lab=s}
C {lab_pin.sym} 1180 200 0 0 {name=l52 lab=ns}
C {lab_pin.sym} 1220 230 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 200 0 0 {name=N5
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 170 0 1 {name=l55 lab=c1}
C {lab_pin.sym} 1420 200 0 0 {name=l56 lab=s}
C {lab_pin.sym} 1460 230 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1460 200 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=P7
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 230 0 1 {name=l59 lab=holdb}
C {lab_pin.sym} 1660 200 0 0 {name=l60 lab=HOLD}
C {lab_pin.sym} 1700 170 0 1 {name=l61 lab=VDL}
C {lab_pin.sym} 1700 200 0 1 {name=l62 lab=VDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=N6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l63 lab=holdb}
C {lab_pin.sym} -20 400 0 0 {name=l64 lab=HOLD}
C {lab_pin.sym} 20 430 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 400 0 0 {name=P8
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 430 0 1 {name=l67 lab=c1}
C {lab_pin.sym} 220 400 0 0 {name=l68 lab=holdb}
C {lab_pin.sym} 260 370 0 1 {name=l69 lab=VDL}
C {lab_pin.sym} 260 400 0 1 {name=l70 lab=VDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 400 0 0 {name=N7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 370 0 1 {name=l71 lab=s}
C {lab_pin.sym} 460 400 0 0 {name=l72 lab=HOLD}
C {lab_pin.sym} 500 430 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 500 400 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=N8
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 370 0 1 {name=l75 lab=b}
C {lab_pin.sym} 700 400 0 0 {name=l76 lab=HOLD}
C {lab_pin.sym} 740 430 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 740 400 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=N9
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 370 0 1 {name=l79 lab=VGB}
C {lab_pin.sym} 940 400 0 0 {name=l80 lab=HOLD}
C {lab_pin.sym} 980 430 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 980 400 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=P9
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 430 0 1 {name=l83 lab=VCAS}
C {lab_pin.sym} 1180 400 0 0 {name=l84 lab=holdb}
C {lab_pin.sym} 1220 370 0 1 {name=l85 lab=h}
C {lab_pin.sym} 1220 400 0 1 {name=l86 lab=VDL}
C {sg13g2_pr/rppd.sym} 1440 400 0 0 {name=RH1
w=1e-6
l=85.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1440 370 0 0 {name=l87 lab=VDL}
C {lab_pin.sym} 1440 430 0 0 {name=l88 lab=h}
C {sg13g2_pr/rppd.sym} 1680 400 0 0 {name=RH2
w=1e-6
l=125.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 370 0 0 {name=l89 lab=h}
C {lab_pin.sym} 1680 430 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=P4
l=0.5u
w=50u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 1 {name=l91 lab=ns}
C {lab_pin.sym} -20 600 0 0 {name=l92 lab=c1}
C {lab_pin.sym} 20 570 0 1 {name=l93 lab=VDL}
C {lab_pin.sym} 20 600 0 1 {name=l94 lab=VDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 600 0 0 {name=N1
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 570 0 1 {name=l95 lab=ns}
C {lab_pin.sym} 220 600 0 0 {name=l96 lab=ns}
C {lab_pin.sym} 260 630 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 260 600 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 600 0 0 {name=N2
l=1u
w=20u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 570 0 1 {name=l99 lab=VGB}
C {lab_pin.sym} 460 600 0 0 {name=l100 lab=ns}
C {lab_pin.sym} 500 630 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 500 600 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 600 0 0 {name=P3
l=0.5u
w=215u
ng=43
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 630 0 1 {name=l103 lab=dr}
C {lab_pin.sym} 700 600 0 0 {name=l104 lab=c1}
C {lab_pin.sym} 740 570 0 1 {name=l105 lab=VDL}
C {lab_pin.sym} 740 600 0 1 {name=l106 lab=VDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MR1
l=0.13u
w=11u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 570 0 1 {name=l107 lab=xr}
C {lab_pin.sym} 940 600 0 0 {name=l108 lab=VGB}
C {lab_pin.sym} 980 630 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 980 600 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MR2
l=0.13u
w=11u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 1 {name=l111 lab=dr}
C {lab_pin.sym} 1180 600 0 0 {name=l112 lab=VCAS}
C {lab_pin.sym} 1220 630 0 1 {name=l113 lab=xr}
C {lab_pin.sym} 1220 600 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=N11
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 570 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1420 600 0 0 {name=l116 lab=dr}
C {lab_pin.sym} 1460 630 0 1 {name=l117 lab=VGB}
C {lab_pin.sym} 1460 600 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=N14
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 570 0 1 {name=l119 lab=dr}
C {lab_pin.sym} 1660 600 0 0 {name=l120 lab=dr}
C {lab_pin.sym} 1700 630 0 1 {name=l121 lab=dc}
C {lab_pin.sym} 1700 600 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=N15
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l123 lab=dc}
C {lab_pin.sym} -20 800 0 0 {name=l124 lab=dc}
C {lab_pin.sym} 20 830 0 1 {name=l125 lab=VGB}
C {lab_pin.sym} 20 800 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/rppd.sym} 240 800 0 0 {name=RA
w=1e-6
l=28.02e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 240 770 0 0 {name=l127 lab=VLINE}
C {lab_pin.sym} 240 830 0 0 {name=l128 lab=t}
C {sg13g2_pr/rppd.sym} 480 800 0 0 {name=RB
w=1e-6
l=189.08e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 480 770 0 0 {name=l129 lab=t}
C {lab_pin.sym} 480 830 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 800 0 0 {name=P10
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 830 0 1 {name=l131 lab=gp}
C {lab_pin.sym} 700 800 0 0 {name=l132 lab=gp}
C {lab_pin.sym} 740 770 0 1 {name=l133 lab=t}
C {lab_pin.sym} 740 800 0 1 {name=l134 lab=t}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 800 0 0 {name=N12
l=1u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 770 0 1 {name=l135 lab=gp}
C {lab_pin.sym} 940 800 0 0 {name=l136 lab=ns}
C {lab_pin.sym} 980 830 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 980 800 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=P11
l=0.45u
w=30u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 830 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1180 800 0 0 {name=l140 lab=gp}
C {lab_pin.sym} 1220 770 0 1 {name=l141 lab=VCAS}
C {lab_pin.sym} 1220 800 0 1 {name=l142 lab=VCAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 800 0 0 {name=P5
l=0.5u
w=150u
ng=30
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 830 0 1 {name=l143 lab=VCAS}
C {lab_pin.sym} 1420 800 0 0 {name=l144 lab=c1}
C {lab_pin.sym} 1460 770 0 1 {name=l145 lab=VDL}
C {lab_pin.sym} 1460 800 0 1 {name=l146 lab=VDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 800 0 0 {name=P12
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 830 0 1 {name=l147 lab=gp}
C {lab_pin.sym} 1660 800 0 0 {name=l148 lab=holdb}
C {lab_pin.sym} 1700 770 0 1 {name=l149 lab=VDL}
C {lab_pin.sym} 1700 800 0 1 {name=l150 lab=VDL}
