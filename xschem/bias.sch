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
l=1u
w=100u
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
l=1u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 30 0 1 {name=l5 lab=b}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=c1}
C {lab_pin.sym} 260 -30 0 1 {name=l7 lab=VDL}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VDL}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Q1_1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=b}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=b}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=Q1_2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=b}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Q1_3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 -30 0 1 {name=l17 lab=b}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 980 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q1_4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=b}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=b}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 0 0 0 {name=Q1_5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1460 -30 0 1 {name=l25 lab=b}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=b}
C {lab_pin.sym} 1460 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1460 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=Q1_6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1700 -30 0 1 {name=l29 lab=b}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=b}
C {lab_pin.sym} 1700 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q1_7
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=b}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=b}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 200 0 0 {name=Q1_8
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 170 0 1 {name=l37 lab=b}
C {lab_pin.sym} 220 200 0 0 {name=l38 lab=b}
C {lab_pin.sym} 260 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 260 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 200 0 0 {name=Q1_9
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 170 0 1 {name=l41 lab=b}
C {lab_pin.sym} 460 200 0 0 {name=l42 lab=b}
C {lab_pin.sym} 500 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 500 200 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 200 0 0 {name=Q1_10
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 170 0 1 {name=l45 lab=b}
C {lab_pin.sym} 700 200 0 0 {name=l46 lab=b}
C {lab_pin.sym} 740 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 740 200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 200 0 0 {name=Q1_11
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 170 0 1 {name=l49 lab=b}
C {lab_pin.sym} 940 200 0 0 {name=l50 lab=b}
C {lab_pin.sym} 980 230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 980 200 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Q1_12
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 170 0 1 {name=l53 lab=b}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=b}
C {lab_pin.sym} 1220 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 200 0 0 {name=Q2_1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1460 170 0 1 {name=l57 lab=c1}
C {lab_pin.sym} 1420 200 0 0 {name=l58 lab=b}
C {lab_pin.sym} 1460 230 0 1 {name=l59 lab=e2}
C {lab_pin.sym} 1460 200 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 200 0 0 {name=Q2_2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1700 170 0 1 {name=l61 lab=c1}
C {lab_pin.sym} 1660 200 0 0 {name=l62 lab=b}
C {lab_pin.sym} 1700 230 0 1 {name=l63 lab=e2}
C {lab_pin.sym} 1700 200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q2_3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=c1}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=b}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=e2}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 400 0 0 {name=Q2_4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 370 0 1 {name=l69 lab=c1}
C {lab_pin.sym} 220 400 0 0 {name=l70 lab=b}
C {lab_pin.sym} 260 430 0 1 {name=l71 lab=e2}
C {lab_pin.sym} 260 400 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 400 0 0 {name=Q2_5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 370 0 1 {name=l73 lab=c1}
C {lab_pin.sym} 460 400 0 0 {name=l74 lab=b}
C {lab_pin.sym} 500 430 0 1 {name=l75 lab=e2}
C {lab_pin.sym} 500 400 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 400 0 0 {name=Q2_6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 370 0 1 {name=l77 lab=c1}
C {lab_pin.sym} 700 400 0 0 {name=l78 lab=b}
C {lab_pin.sym} 740 430 0 1 {name=l79 lab=e2}
C {lab_pin.sym} 740 400 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 400 0 0 {name=Q2_7
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 370 0 1 {name=l81 lab=c1}
C {lab_pin.sym} 940 400 0 0 {name=l82 lab=b}
C {lab_pin.sym} 980 430 0 1 {name=l83 lab=e2}
C {lab_pin.sym} 980 400 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=Q2_8
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 370 0 1 {name=l85 lab=c1}
C {lab_pin.sym} 1180 400 0 0 {name=l86 lab=b}
C {lab_pin.sym} 1220 430 0 1 {name=l87 lab=e2}
C {lab_pin.sym} 1220 400 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 400 0 0 {name=Q2_9
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1460 370 0 1 {name=l89 lab=c1}
C {lab_pin.sym} 1420 400 0 0 {name=l90 lab=b}
C {lab_pin.sym} 1460 430 0 1 {name=l91 lab=e2}
C {lab_pin.sym} 1460 400 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 400 0 0 {name=Q2_10
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1700 370 0 1 {name=l93 lab=c1}
C {lab_pin.sym} 1660 400 0 0 {name=l94 lab=b}
C {lab_pin.sym} 1700 430 0 1 {name=l95 lab=e2}
C {lab_pin.sym} 1700 400 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q2_11
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=c1}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=b}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=e2}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 600 0 0 {name=Q2_12
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 570 0 1 {name=l101 lab=c1}
C {lab_pin.sym} 220 600 0 0 {name=l102 lab=b}
C {lab_pin.sym} 260 630 0 1 {name=l103 lab=e2}
C {lab_pin.sym} 260 600 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 600 0 0 {name=Q2_13
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 570 0 1 {name=l105 lab=c1}
C {lab_pin.sym} 460 600 0 0 {name=l106 lab=b}
C {lab_pin.sym} 500 630 0 1 {name=l107 lab=e2}
C {lab_pin.sym} 500 600 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 600 0 0 {name=Q2_14
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 570 0 1 {name=l109 lab=c1}
C {lab_pin.sym} 700 600 0 0 {name=l110 lab=b}
C {lab_pin.sym} 740 630 0 1 {name=l111 lab=e2}
C {lab_pin.sym} 740 600 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 600 0 0 {name=Q2_15
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 570 0 1 {name=l113 lab=c1}
C {lab_pin.sym} 940 600 0 0 {name=l114 lab=b}
C {lab_pin.sym} 980 630 0 1 {name=l115 lab=e2}
C {lab_pin.sym} 980 600 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Q2_16
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 570 0 1 {name=l117 lab=c1}
C {lab_pin.sym} 1180 600 0 0 {name=l118 lab=b}
C {lab_pin.sym} 1220 630 0 1 {name=l119 lab=e2}
C {lab_pin.sym} 1220 600 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 600 0 0 {name=Q2_17
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1460 570 0 1 {name=l121 lab=c1}
C {lab_pin.sym} 1420 600 0 0 {name=l122 lab=b}
C {lab_pin.sym} 1460 630 0 1 {name=l123 lab=e2}
C {lab_pin.sym} 1460 600 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 600 0 0 {name=Q2_18
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1700 570 0 1 {name=l125 lab=c1}
C {lab_pin.sym} 1660 600 0 0 {name=l126 lab=b}
C {lab_pin.sym} 1700 630 0 1 {name=l127 lab=e2}
C {lab_pin.sym} 1700 600 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=Q2_19
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 770 0 1 {name=l129 lab=c1}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=b}
C {lab_pin.sym} 20 830 0 1 {name=l131 lab=e2}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 800 0 0 {name=Q2_20
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 770 0 1 {name=l133 lab=c1}
C {lab_pin.sym} 220 800 0 0 {name=l134 lab=b}
C {lab_pin.sym} 260 830 0 1 {name=l135 lab=e2}
C {lab_pin.sym} 260 800 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 800 0 0 {name=Q2_21
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 770 0 1 {name=l137 lab=c1}
C {lab_pin.sym} 460 800 0 0 {name=l138 lab=b}
C {lab_pin.sym} 500 830 0 1 {name=l139 lab=e2}
C {lab_pin.sym} 500 800 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 800 0 0 {name=Q2_22
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 770 0 1 {name=l141 lab=c1}
C {lab_pin.sym} 700 800 0 0 {name=l142 lab=b}
C {lab_pin.sym} 740 830 0 1 {name=l143 lab=e2}
C {lab_pin.sym} 740 800 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 800 0 0 {name=Q2_23
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 770 0 1 {name=l145 lab=c1}
C {lab_pin.sym} 940 800 0 0 {name=l146 lab=b}
C {lab_pin.sym} 980 830 0 1 {name=l147 lab=e2}
C {lab_pin.sym} 980 800 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 800 0 0 {name=Q2_24
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 770 0 1 {name=l149 lab=c1}
C {lab_pin.sym} 1180 800 0 0 {name=l150 lab=b}
C {lab_pin.sym} 1220 830 0 1 {name=l151 lab=e2}
C {lab_pin.sym} 1220 800 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 800 0 0 {name=Q2_25
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1460 770 0 1 {name=l153 lab=c1}
C {lab_pin.sym} 1420 800 0 0 {name=l154 lab=b}
C {lab_pin.sym} 1460 830 0 1 {name=l155 lab=e2}
C {lab_pin.sym} 1460 800 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 800 0 0 {name=Q2_26
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1700 770 0 1 {name=l157 lab=c1}
C {lab_pin.sym} 1660 800 0 0 {name=l158 lab=b}
C {lab_pin.sym} 1700 830 0 1 {name=l159 lab=e2}
C {lab_pin.sym} 1700 800 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=Q2_27
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 970 0 1 {name=l161 lab=c1}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=b}
C {lab_pin.sym} 20 1030 0 1 {name=l163 lab=e2}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 1000 0 0 {name=Q2_28
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 970 0 1 {name=l165 lab=c1}
C {lab_pin.sym} 220 1000 0 0 {name=l166 lab=b}
C {lab_pin.sym} 260 1030 0 1 {name=l167 lab=e2}
C {lab_pin.sym} 260 1000 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 1000 0 0 {name=Q2_29
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 970 0 1 {name=l169 lab=c1}
C {lab_pin.sym} 460 1000 0 0 {name=l170 lab=b}
C {lab_pin.sym} 500 1030 0 1 {name=l171 lab=e2}
C {lab_pin.sym} 500 1000 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 1000 0 0 {name=Q2_30
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 970 0 1 {name=l173 lab=c1}
C {lab_pin.sym} 700 1000 0 0 {name=l174 lab=b}
C {lab_pin.sym} 740 1030 0 1 {name=l175 lab=e2}
C {lab_pin.sym} 740 1000 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 1000 0 0 {name=Q2_31
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 970 0 1 {name=l177 lab=c1}
C {lab_pin.sym} 940 1000 0 0 {name=l178 lab=b}
C {lab_pin.sym} 980 1030 0 1 {name=l179 lab=e2}
C {lab_pin.sym} 980 1000 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1000 0 0 {name=Q2_32
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 970 0 1 {name=l181 lab=c1}
C {lab_pin.sym} 1180 1000 0 0 {name=l182 lab=b}
C {lab_pin.sym} 1220 1030 0 1 {name=l183 lab=e2}
C {lab_pin.sym} 1220 1000 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 1000 0 0 {name=Q2_33
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1460 970 0 1 {name=l185 lab=c1}
C {lab_pin.sym} 1420 1000 0 0 {name=l186 lab=b}
C {lab_pin.sym} 1460 1030 0 1 {name=l187 lab=e2}
C {lab_pin.sym} 1460 1000 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 1000 0 0 {name=Q2_34
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1700 970 0 1 {name=l189 lab=c1}
C {lab_pin.sym} 1660 1000 0 0 {name=l190 lab=b}
C {lab_pin.sym} 1700 1030 0 1 {name=l191 lab=e2}
C {lab_pin.sym} 1700 1000 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Q2_35
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 1170 0 1 {name=l193 lab=c1}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=b}
C {lab_pin.sym} 20 1230 0 1 {name=l195 lab=e2}
C {lab_pin.sym} 20 1200 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 1200 0 0 {name=Q2_36
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 1170 0 1 {name=l197 lab=c1}
C {lab_pin.sym} 220 1200 0 0 {name=l198 lab=b}
C {lab_pin.sym} 260 1230 0 1 {name=l199 lab=e2}
C {lab_pin.sym} 260 1200 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 1200 0 0 {name=Q2_37
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 1170 0 1 {name=l201 lab=c1}
C {lab_pin.sym} 460 1200 0 0 {name=l202 lab=b}
C {lab_pin.sym} 500 1230 0 1 {name=l203 lab=e2}
C {lab_pin.sym} 500 1200 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 1200 0 0 {name=Q2_38
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 1170 0 1 {name=l205 lab=c1}
C {lab_pin.sym} 700 1200 0 0 {name=l206 lab=b}
C {lab_pin.sym} 740 1230 0 1 {name=l207 lab=e2}
C {lab_pin.sym} 740 1200 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 1200 0 0 {name=Q2_39
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 1170 0 1 {name=l209 lab=c1}
C {lab_pin.sym} 940 1200 0 0 {name=l210 lab=b}
C {lab_pin.sym} 980 1230 0 1 {name=l211 lab=e2}
C {lab_pin.sym} 980 1200 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1200 0 0 {name=Q2_40
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 1170 0 1 {name=l213 lab=c1}
C {lab_pin.sym} 1180 1200 0 0 {name=l214 lab=b}
C {lab_pin.sym} 1220 1230 0 1 {name=l215 lab=e2}
C {lab_pin.sym} 1220 1200 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 1200 0 0 {name=Q2_41
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1460 1170 0 1 {name=l217 lab=c1}
C {lab_pin.sym} 1420 1200 0 0 {name=l218 lab=b}
C {lab_pin.sym} 1460 1230 0 1 {name=l219 lab=e2}
C {lab_pin.sym} 1460 1200 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 1200 0 0 {name=Q2_42
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1700 1170 0 1 {name=l221 lab=c1}
C {lab_pin.sym} 1660 1200 0 0 {name=l222 lab=b}
C {lab_pin.sym} 1700 1230 0 1 {name=l223 lab=e2}
C {lab_pin.sym} 1700 1200 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1400 0 0 {name=Q2_43
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 1370 0 1 {name=l225 lab=c1}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=b}
C {lab_pin.sym} 20 1430 0 1 {name=l227 lab=e2}
C {lab_pin.sym} 20 1400 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 1400 0 0 {name=Q2_44
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 1370 0 1 {name=l229 lab=c1}
C {lab_pin.sym} 220 1400 0 0 {name=l230 lab=b}
C {lab_pin.sym} 260 1430 0 1 {name=l231 lab=e2}
C {lab_pin.sym} 260 1400 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 1400 0 0 {name=Q2_45
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 1370 0 1 {name=l233 lab=c1}
C {lab_pin.sym} 460 1400 0 0 {name=l234 lab=b}
C {lab_pin.sym} 500 1430 0 1 {name=l235 lab=e2}
C {lab_pin.sym} 500 1400 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 1400 0 0 {name=Q2_46
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 1370 0 1 {name=l237 lab=c1}
C {lab_pin.sym} 700 1400 0 0 {name=l238 lab=b}
C {lab_pin.sym} 740 1430 0 1 {name=l239 lab=e2}
C {lab_pin.sym} 740 1400 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 1400 0 0 {name=Q2_47
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 1370 0 1 {name=l241 lab=c1}
C {lab_pin.sym} 940 1400 0 0 {name=l242 lab=b}
C {lab_pin.sym} 980 1430 0 1 {name=l243 lab=e2}
C {lab_pin.sym} 980 1400 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1400 0 0 {name=Q2_48
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 1370 0 1 {name=l245 lab=c1}
C {lab_pin.sym} 1180 1400 0 0 {name=l246 lab=b}
C {lab_pin.sym} 1220 1430 0 1 {name=l247 lab=e2}
C {lab_pin.sym} 1220 1400 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 1400 0 0 {name=Q2_49
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1460 1370 0 1 {name=l249 lab=c1}
C {lab_pin.sym} 1420 1400 0 0 {name=l250 lab=b}
C {lab_pin.sym} 1460 1430 0 1 {name=l251 lab=e2}
C {lab_pin.sym} 1460 1400 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 1400 0 0 {name=Q2_50
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1700 1370 0 1 {name=l253 lab=c1}
C {lab_pin.sym} 1660 1400 0 0 {name=l254 lab=b}
C {lab_pin.sym} 1700 1430 0 1 {name=l255 lab=e2}
C {lab_pin.sym} 1700 1400 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1600 0 0 {name=Q2_51
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 1570 0 1 {name=l257 lab=c1}
C {lab_pin.sym} -20 1600 0 0 {name=l258 lab=b}
C {lab_pin.sym} 20 1630 0 1 {name=l259 lab=e2}
C {lab_pin.sym} 20 1600 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 1600 0 0 {name=Q2_52
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 1570 0 1 {name=l261 lab=c1}
C {lab_pin.sym} 220 1600 0 0 {name=l262 lab=b}
C {lab_pin.sym} 260 1630 0 1 {name=l263 lab=e2}
C {lab_pin.sym} 260 1600 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 1600 0 0 {name=Q2_53
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 1570 0 1 {name=l265 lab=c1}
C {lab_pin.sym} 460 1600 0 0 {name=l266 lab=b}
C {lab_pin.sym} 500 1630 0 1 {name=l267 lab=e2}
C {lab_pin.sym} 500 1600 0 1 {name=l268 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 1600 0 0 {name=Q2_54
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 1570 0 1 {name=l269 lab=c1}
C {lab_pin.sym} 700 1600 0 0 {name=l270 lab=b}
C {lab_pin.sym} 740 1630 0 1 {name=l271 lab=e2}
C {lab_pin.sym} 740 1600 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 1600 0 0 {name=Q2_55
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 1570 0 1 {name=l273 lab=c1}
C {lab_pin.sym} 940 1600 0 0 {name=l274 lab=b}
C {lab_pin.sym} 980 1630 0 1 {name=l275 lab=e2}
C {lab_pin.sym} 980 1600 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1600 0 0 {name=Q2_56
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 1570 0 1 {name=l277 lab=c1}
C {lab_pin.sym} 1180 1600 0 0 {name=l278 lab=b}
C {lab_pin.sym} 1220 1630 0 1 {name=l279 lab=e2}
C {lab_pin.sym} 1220 1600 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 1600 0 0 {name=Q2_57
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1460 1570 0 1 {name=l281 lab=c1}
C {lab_pin.sym} 1420 1600 0 0 {name=l282 lab=b}
C {lab_pin.sym} 1460 1630 0 1 {name=l283 lab=e2}
C {lab_pin.sym} 1460 1600 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 1600 0 0 {name=Q2_58
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1700 1570 0 1 {name=l285 lab=c1}
C {lab_pin.sym} 1660 1600 0 0 {name=l286 lab=b}
C {lab_pin.sym} 1700 1630 0 1 {name=l287 lab=e2}
C {lab_pin.sym} 1700 1600 0 1 {name=l288 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1800 0 0 {name=Q2_59
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 1770 0 1 {name=l289 lab=c1}
C {lab_pin.sym} -20 1800 0 0 {name=l290 lab=b}
C {lab_pin.sym} 20 1830 0 1 {name=l291 lab=e2}
C {lab_pin.sym} 20 1800 0 1 {name=l292 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 1800 0 0 {name=Q2_60
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 1770 0 1 {name=l293 lab=c1}
C {lab_pin.sym} 220 1800 0 0 {name=l294 lab=b}
C {lab_pin.sym} 260 1830 0 1 {name=l295 lab=e2}
C {lab_pin.sym} 260 1800 0 1 {name=l296 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 1800 0 0 {name=Q2_61
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 1770 0 1 {name=l297 lab=c1}
C {lab_pin.sym} 460 1800 0 0 {name=l298 lab=b}
C {lab_pin.sym} 500 1830 0 1 {name=l299 lab=e2}
C {lab_pin.sym} 500 1800 0 1 {name=l300 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 1800 0 0 {name=Q2_62
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 1770 0 1 {name=l301 lab=c1}
C {lab_pin.sym} 700 1800 0 0 {name=l302 lab=b}
C {lab_pin.sym} 740 1830 0 1 {name=l303 lab=e2}
C {lab_pin.sym} 740 1800 0 1 {name=l304 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 1800 0 0 {name=Q2_63
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 1770 0 1 {name=l305 lab=c1}
C {lab_pin.sym} 940 1800 0 0 {name=l306 lab=b}
C {lab_pin.sym} 980 1830 0 1 {name=l307 lab=e2}
C {lab_pin.sym} 980 1800 0 1 {name=l308 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1800 0 0 {name=Q2_64
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 1770 0 1 {name=l309 lab=c1}
C {lab_pin.sym} 1180 1800 0 0 {name=l310 lab=b}
C {lab_pin.sym} 1220 1830 0 1 {name=l311 lab=e2}
C {lab_pin.sym} 1220 1800 0 1 {name=l312 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 1800 0 0 {name=Q2_65
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1460 1770 0 1 {name=l313 lab=c1}
C {lab_pin.sym} 1420 1800 0 0 {name=l314 lab=b}
C {lab_pin.sym} 1460 1830 0 1 {name=l315 lab=e2}
C {lab_pin.sym} 1460 1800 0 1 {name=l316 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 1800 0 0 {name=Q2_66
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1700 1770 0 1 {name=l317 lab=c1}
C {lab_pin.sym} 1660 1800 0 0 {name=l318 lab=b}
C {lab_pin.sym} 1700 1830 0 1 {name=l319 lab=e2}
C {lab_pin.sym} 1700 1800 0 1 {name=l320 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 2000 0 0 {name=Q2_67
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 1970 0 1 {name=l321 lab=c1}
C {lab_pin.sym} -20 2000 0 0 {name=l322 lab=b}
C {lab_pin.sym} 20 2030 0 1 {name=l323 lab=e2}
C {lab_pin.sym} 20 2000 0 1 {name=l324 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 2000 0 0 {name=Q2_68
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 1970 0 1 {name=l325 lab=c1}
C {lab_pin.sym} 220 2000 0 0 {name=l326 lab=b}
C {lab_pin.sym} 260 2030 0 1 {name=l327 lab=e2}
C {lab_pin.sym} 260 2000 0 1 {name=l328 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 2000 0 0 {name=Q2_69
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 1970 0 1 {name=l329 lab=c1}
C {lab_pin.sym} 460 2000 0 0 {name=l330 lab=b}
C {lab_pin.sym} 500 2030 0 1 {name=l331 lab=e2}
C {lab_pin.sym} 500 2000 0 1 {name=l332 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 2000 0 0 {name=Q2_70
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 1970 0 1 {name=l333 lab=c1}
C {lab_pin.sym} 700 2000 0 0 {name=l334 lab=b}
C {lab_pin.sym} 740 2030 0 1 {name=l335 lab=e2}
C {lab_pin.sym} 740 2000 0 1 {name=l336 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 2000 0 0 {name=Q2_71
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 1970 0 1 {name=l337 lab=c1}
C {lab_pin.sym} 940 2000 0 0 {name=l338 lab=b}
C {lab_pin.sym} 980 2030 0 1 {name=l339 lab=e2}
C {lab_pin.sym} 980 2000 0 1 {name=l340 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 2000 0 0 {name=Q2_72
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 1970 0 1 {name=l341 lab=c1}
C {lab_pin.sym} 1180 2000 0 0 {name=l342 lab=b}
C {lab_pin.sym} 1220 2030 0 1 {name=l343 lab=e2}
C {lab_pin.sym} 1220 2000 0 1 {name=l344 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 2000 0 0 {name=Q2_73
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1460 1970 0 1 {name=l345 lab=c1}
C {lab_pin.sym} 1420 2000 0 0 {name=l346 lab=b}
C {lab_pin.sym} 1460 2030 0 1 {name=l347 lab=e2}
C {lab_pin.sym} 1460 2000 0 1 {name=l348 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 2000 0 0 {name=Q2_74
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1700 1970 0 1 {name=l349 lab=c1}
C {lab_pin.sym} 1660 2000 0 0 {name=l350 lab=b}
C {lab_pin.sym} 1700 2030 0 1 {name=l351 lab=e2}
C {lab_pin.sym} 1700 2000 0 1 {name=l352 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 2200 0 0 {name=Q2_75
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 2170 0 1 {name=l353 lab=c1}
C {lab_pin.sym} -20 2200 0 0 {name=l354 lab=b}
C {lab_pin.sym} 20 2230 0 1 {name=l355 lab=e2}
C {lab_pin.sym} 20 2200 0 1 {name=l356 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 2200 0 0 {name=Q2_76
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 2170 0 1 {name=l357 lab=c1}
C {lab_pin.sym} 220 2200 0 0 {name=l358 lab=b}
C {lab_pin.sym} 260 2230 0 1 {name=l359 lab=e2}
C {lab_pin.sym} 260 2200 0 1 {name=l360 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 2200 0 0 {name=Q2_77
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 2170 0 1 {name=l361 lab=c1}
C {lab_pin.sym} 460 2200 0 0 {name=l362 lab=b}
C {lab_pin.sym} 500 2230 0 1 {name=l363 lab=e2}
C {lab_pin.sym} 500 2200 0 1 {name=l364 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 2200 0 0 {name=Q2_78
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 2170 0 1 {name=l365 lab=c1}
C {lab_pin.sym} 700 2200 0 0 {name=l366 lab=b}
C {lab_pin.sym} 740 2230 0 1 {name=l367 lab=e2}
C {lab_pin.sym} 740 2200 0 1 {name=l368 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 2200 0 0 {name=Q2_79
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 2170 0 1 {name=l369 lab=c1}
C {lab_pin.sym} 940 2200 0 0 {name=l370 lab=b}
C {lab_pin.sym} 980 2230 0 1 {name=l371 lab=e2}
C {lab_pin.sym} 980 2200 0 1 {name=l372 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 2200 0 0 {name=Q2_80
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 2170 0 1 {name=l373 lab=c1}
C {lab_pin.sym} 1180 2200 0 0 {name=l374 lab=b}
C {lab_pin.sym} 1220 2230 0 1 {name=l375 lab=e2}
C {lab_pin.sym} 1220 2200 0 1 {name=l376 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 2200 0 0 {name=Q2_81
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1460 2170 0 1 {name=l377 lab=c1}
C {lab_pin.sym} 1420 2200 0 0 {name=l378 lab=b}
C {lab_pin.sym} 1460 2230 0 1 {name=l379 lab=e2}
C {lab_pin.sym} 1460 2200 0 1 {name=l380 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 2200 0 0 {name=Q2_82
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1700 2170 0 1 {name=l381 lab=c1}
C {lab_pin.sym} 1660 2200 0 0 {name=l382 lab=b}
C {lab_pin.sym} 1700 2230 0 1 {name=l383 lab=e2}
C {lab_pin.sym} 1700 2200 0 1 {name=l384 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 2400 0 0 {name=Q2_83
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 2370 0 1 {name=l385 lab=c1}
C {lab_pin.sym} -20 2400 0 0 {name=l386 lab=b}
C {lab_pin.sym} 20 2430 0 1 {name=l387 lab=e2}
C {lab_pin.sym} 20 2400 0 1 {name=l388 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 2400 0 0 {name=Q2_84
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 2370 0 1 {name=l389 lab=c1}
C {lab_pin.sym} 220 2400 0 0 {name=l390 lab=b}
C {lab_pin.sym} 260 2430 0 1 {name=l391 lab=e2}
C {lab_pin.sym} 260 2400 0 1 {name=l392 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 2400 0 0 {name=Q2_85
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 2370 0 1 {name=l393 lab=c1}
C {lab_pin.sym} 460 2400 0 0 {name=l394 lab=b}
C {lab_pin.sym} 500 2430 0 1 {name=l395 lab=e2}
C {lab_pin.sym} 500 2400 0 1 {name=l396 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 2400 0 0 {name=Q2_86
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 2370 0 1 {name=l397 lab=c1}
C {lab_pin.sym} 700 2400 0 0 {name=l398 lab=b}
C {lab_pin.sym} 740 2430 0 1 {name=l399 lab=e2}
C {lab_pin.sym} 740 2400 0 1 {name=l400 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 2400 0 0 {name=Q2_87
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 2370 0 1 {name=l401 lab=c1}
C {lab_pin.sym} 940 2400 0 0 {name=l402 lab=b}
C {lab_pin.sym} 980 2430 0 1 {name=l403 lab=e2}
C {lab_pin.sym} 980 2400 0 1 {name=l404 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 2400 0 0 {name=Q2_88
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 2370 0 1 {name=l405 lab=c1}
C {lab_pin.sym} 1180 2400 0 0 {name=l406 lab=b}
C {lab_pin.sym} 1220 2430 0 1 {name=l407 lab=e2}
C {lab_pin.sym} 1220 2400 0 1 {name=l408 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 2400 0 0 {name=Q2_89
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1460 2370 0 1 {name=l409 lab=c1}
C {lab_pin.sym} 1420 2400 0 0 {name=l410 lab=b}
C {lab_pin.sym} 1460 2430 0 1 {name=l411 lab=e2}
C {lab_pin.sym} 1460 2400 0 1 {name=l412 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 2400 0 0 {name=Q2_90
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1700 2370 0 1 {name=l413 lab=c1}
C {lab_pin.sym} 1660 2400 0 0 {name=l414 lab=b}
C {lab_pin.sym} 1700 2430 0 1 {name=l415 lab=e2}
C {lab_pin.sym} 1700 2400 0 1 {name=l416 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 2600 0 0 {name=Q2_91
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 2570 0 1 {name=l417 lab=c1}
C {lab_pin.sym} -20 2600 0 0 {name=l418 lab=b}
C {lab_pin.sym} 20 2630 0 1 {name=l419 lab=e2}
C {lab_pin.sym} 20 2600 0 1 {name=l420 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 2600 0 0 {name=Q2_92
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 2570 0 1 {name=l421 lab=c1}
C {lab_pin.sym} 220 2600 0 0 {name=l422 lab=b}
C {lab_pin.sym} 260 2630 0 1 {name=l423 lab=e2}
C {lab_pin.sym} 260 2600 0 1 {name=l424 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 2600 0 0 {name=Q2_93
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 2570 0 1 {name=l425 lab=c1}
C {lab_pin.sym} 460 2600 0 0 {name=l426 lab=b}
C {lab_pin.sym} 500 2630 0 1 {name=l427 lab=e2}
C {lab_pin.sym} 500 2600 0 1 {name=l428 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 2600 0 0 {name=Q2_94
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 2570 0 1 {name=l429 lab=c1}
C {lab_pin.sym} 700 2600 0 0 {name=l430 lab=b}
C {lab_pin.sym} 740 2630 0 1 {name=l431 lab=e2}
C {lab_pin.sym} 740 2600 0 1 {name=l432 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 2600 0 0 {name=Q2_95
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 2570 0 1 {name=l433 lab=c1}
C {lab_pin.sym} 940 2600 0 0 {name=l434 lab=b}
C {lab_pin.sym} 980 2630 0 1 {name=l435 lab=e2}
C {lab_pin.sym} 980 2600 0 1 {name=l436 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 2600 0 0 {name=Q2_96
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 2570 0 1 {name=l437 lab=c1}
C {lab_pin.sym} 1180 2600 0 0 {name=l438 lab=b}
C {lab_pin.sym} 1220 2630 0 1 {name=l439 lab=e2}
C {lab_pin.sym} 1220 2600 0 1 {name=l440 lab=VSS}
C {sg13g2_pr/rppd.sym} 1440 2600 0 0 {name=R1
w=2e-6
l=3.87e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1440 2570 0 0 {name=l441 lab=e2}
C {lab_pin.sym} 1440 2630 0 0 {name=l442 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2600 0 0 {name=P6
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 2630 0 1 {name=l443 lab=s}
C {lab_pin.sym} 1660 2600 0 0 {name=l444 lab=HOLD}
C {lab_pin.sym} 1700 2570 0 1 {name=l445 lab=VDL}
C {lab_pin.sym} 1700 2600 0 1 {name=l446 lab=VDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=P14
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2830 0 1 {name=l447 lab=VDL}
C {lab_pin.sym} -20 2800 0 0 {name=l448 lab=s}
C {lab_pin.sym} 20 2770 0 1 {name=l449 lab=VDL}
C {lab_pin.sym} 20 2800 0 1 {name=l450 lab=VDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 2800 0 0 {name=N4
l=1u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 2770 0 1 {name=l451 lab=s}
C {lab_pin.sym} 220 2800 0 0 {name=l452 lab=ns}
C {lab_pin.sym} 260 2830 0 1 {name=l453 lab=VSS}
C {lab_pin.sym} 260 2800 0 1 {name=l454 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2800 0 0 {name=N5
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 2770 0 1 {name=l455 lab=c1}
C {lab_pin.sym} 460 2800 0 0 {name=l456 lab=s}
C {lab_pin.sym} 500 2830 0 1 {name=l457 lab=VSS}
C {lab_pin.sym} 500 2800 0 1 {name=l458 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2800 0 0 {name=P7
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 2830 0 1 {name=l459 lab=holdb}
C {lab_pin.sym} 700 2800 0 0 {name=l460 lab=HOLD}
C {lab_pin.sym} 740 2770 0 1 {name=l461 lab=VDL}
C {lab_pin.sym} 740 2800 0 1 {name=l462 lab=VDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2800 0 0 {name=N6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 2770 0 1 {name=l463 lab=holdb}
C {lab_pin.sym} 940 2800 0 0 {name=l464 lab=HOLD}
C {lab_pin.sym} 980 2830 0 1 {name=l465 lab=VSS}
C {lab_pin.sym} 980 2800 0 1 {name=l466 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2800 0 0 {name=P8
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 2830 0 1 {name=l467 lab=c1}
C {lab_pin.sym} 1180 2800 0 0 {name=l468 lab=holdb}
C {lab_pin.sym} 1220 2770 0 1 {name=l469 lab=VDL}
C {lab_pin.sym} 1220 2800 0 1 {name=l470 lab=VDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2800 0 0 {name=N7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 2770 0 1 {name=l471 lab=s}
C {lab_pin.sym} 1420 2800 0 0 {name=l472 lab=HOLD}
C {lab_pin.sym} 1460 2830 0 1 {name=l473 lab=VSS}
C {lab_pin.sym} 1460 2800 0 1 {name=l474 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2800 0 0 {name=N8
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 2770 0 1 {name=l475 lab=b}
C {lab_pin.sym} 1660 2800 0 0 {name=l476 lab=HOLD}
C {lab_pin.sym} 1700 2830 0 1 {name=l477 lab=VSS}
C {lab_pin.sym} 1700 2800 0 1 {name=l478 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=N16
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2970 0 1 {name=l479 lab=ns}
C {lab_pin.sym} -20 3000 0 0 {name=l480 lab=HOLD}
C {lab_pin.sym} 20 3030 0 1 {name=l481 lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=l482 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 3000 0 0 {name=P4
l=1u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 3030 0 1 {name=l483 lab=ns}
C {lab_pin.sym} 220 3000 0 0 {name=l484 lab=c1}
C {lab_pin.sym} 260 2970 0 1 {name=l485 lab=VDL}
C {lab_pin.sym} 260 3000 0 1 {name=l486 lab=VDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 3000 0 0 {name=N1
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 2970 0 1 {name=l487 lab=ns}
C {lab_pin.sym} 460 3000 0 0 {name=l488 lab=ns}
C {lab_pin.sym} 500 3030 0 1 {name=l489 lab=VSS}
C {lab_pin.sym} 500 3000 0 1 {name=l490 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 3000 0 0 {name=N2
l=1u
w=20u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 2970 0 1 {name=l491 lab=vgi}
C {lab_pin.sym} 700 3000 0 0 {name=l492 lab=ns}
C {lab_pin.sym} 740 3030 0 1 {name=l493 lab=VSS}
C {lab_pin.sym} 740 3000 0 1 {name=l494 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 3000 0 0 {name=P3
l=1u
w=420u
ng=42
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 3030 0 1 {name=l495 lab=dr}
C {lab_pin.sym} 940 3000 0 0 {name=l496 lab=c1}
C {lab_pin.sym} 980 2970 0 1 {name=l497 lab=VDL}
C {lab_pin.sym} 980 3000 0 1 {name=l498 lab=VDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=MR1_1
l=0.13u
w=5.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 2970 0 1 {name=l499 lab=xr}
C {lab_pin.sym} 1180 3000 0 0 {name=l500 lab=vgi}
C {lab_pin.sym} 1220 3030 0 1 {name=l501 lab=VSS}
C {lab_pin.sym} 1220 3000 0 1 {name=l502 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3000 0 0 {name=MR1_2
l=0.13u
w=5.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 2970 0 1 {name=l503 lab=xr}
C {lab_pin.sym} 1420 3000 0 0 {name=l504 lab=vgi}
C {lab_pin.sym} 1460 3030 0 1 {name=l505 lab=VSS}
C {lab_pin.sym} 1460 3000 0 1 {name=l506 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3000 0 0 {name=MR2_1
l=0.13u
w=5.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 2970 0 1 {name=l507 lab=dr}
C {lab_pin.sym} 1660 3000 0 0 {name=l508 lab=VCAS}
C {lab_pin.sym} 1700 3030 0 1 {name=l509 lab=xr}
C {lab_pin.sym} 1700 3000 0 1 {name=l510 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MR2_2
l=0.13u
w=5.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3170 0 1 {name=l511 lab=dr}
C {lab_pin.sym} -20 3200 0 0 {name=l512 lab=VCAS}
C {lab_pin.sym} 20 3230 0 1 {name=l513 lab=xr}
C {lab_pin.sym} 20 3200 0 1 {name=l514 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 3200 0 0 {name=N11
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 3170 0 1 {name=l515 lab=VDD}
C {lab_pin.sym} 220 3200 0 0 {name=l516 lab=dr}
C {lab_pin.sym} 260 3230 0 1 {name=l517 lab=vgi}
C {lab_pin.sym} 260 3200 0 1 {name=l518 lab=VSS}
C {sg13g2_pr/rppd.sym} 480 3200 0 0 {name=RI
w=1e-6
l=7.42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 480 3170 0 0 {name=l519 lab=vgi}
C {lab_pin.sym} 480 3230 0 0 {name=l520 lab=VGB}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3200 0 0 {name=N14
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 3170 0 1 {name=l521 lab=dr}
C {lab_pin.sym} 700 3200 0 0 {name=l522 lab=dr}
C {lab_pin.sym} 740 3230 0 1 {name=l523 lab=dc}
C {lab_pin.sym} 740 3200 0 1 {name=l524 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3200 0 0 {name=N15
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 3170 0 1 {name=l525 lab=dc}
C {lab_pin.sym} 940 3200 0 0 {name=l526 lab=dc}
C {lab_pin.sym} 980 3230 0 1 {name=l527 lab=vgi}
C {lab_pin.sym} 980 3200 0 1 {name=l528 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 3200 0 0 {name=RA
w=1e-6
l=28.02e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 3170 0 0 {name=l529 lab=VLINE}
C {lab_pin.sym} 1200 3230 0 0 {name=l530 lab=t}
C {sg13g2_pr/rppd.sym} 1440 3200 0 0 {name=RB
w=1e-6
l=189.08e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1440 3170 0 0 {name=l531 lab=t}
C {lab_pin.sym} 1440 3230 0 0 {name=l532 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3200 0 0 {name=P10
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 3230 0 1 {name=l533 lab=gp}
C {lab_pin.sym} 1660 3200 0 0 {name=l534 lab=gp}
C {lab_pin.sym} 1700 3170 0 1 {name=l535 lab=t}
C {lab_pin.sym} 1700 3200 0 1 {name=l536 lab=t}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3400 0 0 {name=N12
l=1u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3370 0 1 {name=l537 lab=gp}
C {lab_pin.sym} -20 3400 0 0 {name=l538 lab=ns}
C {lab_pin.sym} 20 3430 0 1 {name=l539 lab=VSS}
C {lab_pin.sym} 20 3400 0 1 {name=l540 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 3400 0 0 {name=P11
l=0.45u
w=30u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 3430 0 1 {name=l541 lab=n11}
C {lab_pin.sym} 220 3400 0 0 {name=l542 lab=gp}
C {lab_pin.sym} 260 3370 0 1 {name=l543 lab=VCAS}
C {lab_pin.sym} 260 3400 0 1 {name=l544 lab=VCAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 3400 0 0 {name=N13
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 3370 0 1 {name=l545 lab=n11}
C {lab_pin.sym} 460 3400 0 0 {name=l546 lab=holdb}
C {lab_pin.sym} 500 3430 0 1 {name=l547 lab=VSS}
C {lab_pin.sym} 500 3400 0 1 {name=l548 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 3400 0 0 {name=P5
l=1u
w=300u
ng=30
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 3430 0 1 {name=l549 lab=np5}
C {lab_pin.sym} 700 3400 0 0 {name=l550 lab=c1}
C {lab_pin.sym} 740 3370 0 1 {name=l551 lab=VDL}
C {lab_pin.sym} 740 3400 0 1 {name=l552 lab=VDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 3400 0 0 {name=P13
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 3430 0 1 {name=l553 lab=VCAS}
C {lab_pin.sym} 940 3400 0 0 {name=l554 lab=HOLD}
C {lab_pin.sym} 980 3370 0 1 {name=l555 lab=np5}
C {lab_pin.sym} 980 3400 0 1 {name=l556 lab=VCAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3400 0 0 {name=N17
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 3370 0 1 {name=l557 lab=np5}
C {lab_pin.sym} 1180 3400 0 0 {name=l558 lab=HOLD}
C {lab_pin.sym} 1220 3430 0 1 {name=l559 lab=VSS}
C {lab_pin.sym} 1220 3400 0 1 {name=l560 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 3400 0 0 {name=P12
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 3430 0 1 {name=l561 lab=gp}
C {lab_pin.sym} 1420 3400 0 0 {name=l562 lab=holdb}
C {lab_pin.sym} 1460 3370 0 1 {name=l563 lab=VDL}
C {lab_pin.sym} 1460 3400 0 1 {name=l564 lab=VDL}
