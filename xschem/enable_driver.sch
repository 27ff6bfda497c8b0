v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable driver, written by friar-ladder schematic from the sizes} -200 -500 0 0 0.4 0.4 {}
C {iopin.sym} -600 -360 0 1 {name=p1 lab=EN}
C {iopin.sym} -600 -320 0 1 {name=p2 lab=VDD}
C {iopin.sym} -600 -280 0 1 {name=p3 lab=VDDL}
C {iopin.sym} -600 -240 0 1 {name=p4 lab=VDL}
C {iopin.sym} -600 -200 0 1 {name=p5 lab=HOLD}
C {iopin.sym} -600 -160 0 1 {name=p6 lab=VGB}
C {iopin.sym} -600 -120 0 1 {name=p7 lab=VCAS}
C {iopin.sym} -600 -80 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MI2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=ML1
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=xa}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=ML2
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=xb}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=ML3
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 30 0 1 {name=l17 lab=xa}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=xb}
C {lab_pin.sym} 980 -30 0 1 {name=l19 lab=VDDL}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=ML4
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 1 {name=l21 lab=xb}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=xa}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=VDDL}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MB1P
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 30 0 1 {name=l25 lab=b1}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=xa}
C {lab_pin.sym} 1460 -30 0 1 {name=l27 lab=VDDL}
C {lab_pin.sym} 1460 0 0 1 {name=l28 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MB1N
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -30 0 1 {name=l29 lab=b1}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=xa}
C {lab_pin.sym} 1700 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MB2P
l=0.45u
w=14u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=b2}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=b1}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=VDDL}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MB2N
l=0.45u
w=7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 170 0 1 {name=l37 lab=b2}
C {lab_pin.sym} 220 200 0 0 {name=l38 lab=b1}
C {lab_pin.sym} 260 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 260 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 200 0 0 {name=MB3P
l=0.45u
w=62u
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 230 0 1 {name=l41 lab=b3}
C {lab_pin.sym} 460 200 0 0 {name=l42 lab=b2}
C {lab_pin.sym} 500 170 0 1 {name=l43 lab=VDDL}
C {lab_pin.sym} 500 200 0 1 {name=l44 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MB3N
l=0.45u
w=31u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 170 0 1 {name=l45 lab=b3}
C {lab_pin.sym} 700 200 0 0 {name=l46 lab=b2}
C {lab_pin.sym} 740 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 740 200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=MB4P
l=0.45u
w=280u
ng=28
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 230 0 1 {name=l49 lab=hg}
C {lab_pin.sym} 940 200 0 0 {name=l50 lab=b3}
C {lab_pin.sym} 980 170 0 1 {name=l51 lab=VDDL}
C {lab_pin.sym} 980 200 0 1 {name=l52 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MB4N
l=0.45u
w=140u
ng=14
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 1 {name=l53 lab=hg}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=b3}
C {lab_pin.sym} 1220 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 200 0 0 {name=MH1P
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 230 0 1 {name=l57 lab=holdb}
C {lab_pin.sym} 1420 200 0 0 {name=l58 lab=xa}
C {lab_pin.sym} 1460 170 0 1 {name=l59 lab=VDDL}
C {lab_pin.sym} 1460 200 0 1 {name=l60 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=MH1N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 170 0 1 {name=l61 lab=holdb}
C {lab_pin.sym} 1660 200 0 0 {name=l62 lab=xa}
C {lab_pin.sym} 1700 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1700 200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MH2P
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 1 {name=l65 lab=HOLD}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=holdb}
C {lab_pin.sym} 20 370 0 1 {name=l67 lab=VDDL}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 400 0 0 {name=MH2N
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 370 0 1 {name=l69 lab=HOLD}
C {lab_pin.sym} 220 400 0 0 {name=l70 lab=holdb}
C {lab_pin.sym} 260 430 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 260 400 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 400 0 0 {name=MH3P
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 430 0 1 {name=l73 lab=holdd}
C {lab_pin.sym} 460 400 0 0 {name=l74 lab=HOLD}
C {lab_pin.sym} 500 370 0 1 {name=l75 lab=VDDL}
C {lab_pin.sym} 500 400 0 1 {name=l76 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=MH3N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 370 0 1 {name=l77 lab=holdd}
C {lab_pin.sym} 700 400 0 0 {name=l78 lab=HOLD}
C {lab_pin.sym} 740 430 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 740 400 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 400 0 0 {name=MP1
l=0.45u
w=390u
ng=39
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 430 0 1 {name=l81 lab=VDL}
C {lab_pin.sym} 940 400 0 0 {name=l82 lab=hg}
C {lab_pin.sym} 980 370 0 1 {name=l83 lab=VDDL}
C {lab_pin.sym} 980 400 0 1 {name=l84 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MP2
l=0.45u
w=390u
ng=39
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 430 0 1 {name=l85 lab=VDL}
C {lab_pin.sym} 1180 400 0 0 {name=l86 lab=hg}
C {lab_pin.sym} 1220 370 0 1 {name=l87 lab=VDDL}
C {lab_pin.sym} 1220 400 0 1 {name=l88 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 400 0 0 {name=MP3
l=0.45u
w=390u
ng=39
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 430 0 1 {name=l89 lab=VDL}
C {lab_pin.sym} 1420 400 0 0 {name=l90 lab=hg}
C {lab_pin.sym} 1460 370 0 1 {name=l91 lab=VDDL}
C {lab_pin.sym} 1460 400 0 1 {name=l92 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 400 0 0 {name=MP4
l=0.45u
w=390u
ng=39
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 430 0 1 {name=l93 lab=VDL}
C {lab_pin.sym} 1660 400 0 0 {name=l94 lab=hg}
C {lab_pin.sym} 1700 370 0 1 {name=l95 lab=VDDL}
C {lab_pin.sym} 1700 400 0 1 {name=l96 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP5
l=0.45u
w=390u
ng=39
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=VDL}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=hg}
C {lab_pin.sym} 20 570 0 1 {name=l99 lab=VDDL}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 600 0 0 {name=MP6
l=0.45u
w=390u
ng=39
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 630 0 1 {name=l101 lab=VDL}
C {lab_pin.sym} 220 600 0 0 {name=l102 lab=hg}
C {lab_pin.sym} 260 570 0 1 {name=l103 lab=VDDL}
C {lab_pin.sym} 260 600 0 1 {name=l104 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 600 0 0 {name=MP7
l=0.45u
w=390u
ng=39
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 630 0 1 {name=l105 lab=VDL}
C {lab_pin.sym} 460 600 0 0 {name=l106 lab=hg}
C {lab_pin.sym} 500 570 0 1 {name=l107 lab=VDDL}
C {lab_pin.sym} 500 600 0 1 {name=l108 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 600 0 0 {name=MP8
l=0.45u
w=390u
ng=39
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 630 0 1 {name=l109 lab=VDL}
C {lab_pin.sym} 700 600 0 0 {name=l110 lab=hg}
C {lab_pin.sym} 740 570 0 1 {name=l111 lab=VDDL}
C {lab_pin.sym} 740 600 0 1 {name=l112 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 600 0 0 {name=MP9
l=0.45u
w=390u
ng=39
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 630 0 1 {name=l113 lab=VDL}
C {lab_pin.sym} 940 600 0 0 {name=l114 lab=hg}
C {lab_pin.sym} 980 570 0 1 {name=l115 lab=VDDL}
C {lab_pin.sym} 980 600 0 1 {name=l116 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MP10
l=0.45u
w=390u
ng=39
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 630 0 1 {name=l117 lab=VDL}
C {lab_pin.sym} 1180 600 0 0 {name=l118 lab=hg}
C {lab_pin.sym} 1220 570 0 1 {name=l119 lab=VDDL}
C {lab_pin.sym} 1220 600 0 1 {name=l120 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 600 0 0 {name=MP11
l=0.45u
w=390u
ng=39
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 630 0 1 {name=l121 lab=VDL}
C {lab_pin.sym} 1420 600 0 0 {name=l122 lab=hg}
C {lab_pin.sym} 1460 570 0 1 {name=l123 lab=VDDL}
C {lab_pin.sym} 1460 600 0 1 {name=l124 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=MK1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 630 0 1 {name=l125 lab=k1}
C {lab_pin.sym} 1660 600 0 0 {name=l126 lab=k1}
C {lab_pin.sym} 1700 570 0 1 {name=l127 lab=VDDL}
C {lab_pin.sym} 1700 600 0 1 {name=l128 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MK2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 830 0 1 {name=l129 lab=kb}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=k1}
C {lab_pin.sym} 20 770 0 1 {name=l131 lab=VDDL}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=VDDL}
C {sg13g2_pr/npn13G2.sym} 240 800 0 0 {name=QK1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 770 0 1 {name=l133 lab=kb}
C {lab_pin.sym} 220 800 0 0 {name=l134 lab=kb}
C {lab_pin.sym} 260 830 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 260 800 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 800 0 0 {name=QK2_1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 770 0 1 {name=l137 lab=k1}
C {lab_pin.sym} 460 800 0 0 {name=l138 lab=kb}
C {lab_pin.sym} 500 830 0 1 {name=l139 lab=ke}
C {lab_pin.sym} 500 800 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 800 0 0 {name=QK2_2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 740 770 0 1 {name=l141 lab=k1}
C {lab_pin.sym} 700 800 0 0 {name=l142 lab=kb}
C {lab_pin.sym} 740 830 0 1 {name=l143 lab=ke}
C {lab_pin.sym} 740 800 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 800 0 0 {name=QK2_3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 980 770 0 1 {name=l145 lab=k1}
C {lab_pin.sym} 940 800 0 0 {name=l146 lab=kb}
C {lab_pin.sym} 980 830 0 1 {name=l147 lab=ke}
C {lab_pin.sym} 980 800 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 800 0 0 {name=QK2_4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 770 0 1 {name=l149 lab=k1}
C {lab_pin.sym} 1180 800 0 0 {name=l150 lab=kb}
C {lab_pin.sym} 1220 830 0 1 {name=l151 lab=ke}
C {lab_pin.sym} 1220 800 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 800 0 0 {name=QK2_5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1460 770 0 1 {name=l153 lab=k1}
C {lab_pin.sym} 1420 800 0 0 {name=l154 lab=kb}
C {lab_pin.sym} 1460 830 0 1 {name=l155 lab=ke}
C {lab_pin.sym} 1460 800 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 800 0 0 {name=QK2_6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1700 770 0 1 {name=l157 lab=k1}
C {lab_pin.sym} 1660 800 0 0 {name=l158 lab=kb}
C {lab_pin.sym} 1700 830 0 1 {name=l159 lab=ke}
C {lab_pin.sym} 1700 800 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=QK2_7
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 970 0 1 {name=l161 lab=k1}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=kb}
C {lab_pin.sym} 20 1030 0 1 {name=l163 lab=ke}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 1000 0 0 {name=QK2_8
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 970 0 1 {name=l165 lab=k1}
C {lab_pin.sym} 220 1000 0 0 {name=l166 lab=kb}
C {lab_pin.sym} 260 1030 0 1 {name=l167 lab=ke}
C {lab_pin.sym} 260 1000 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/rppd.sym} 480 1000 0 0 {name=RK
w=1e-6
l=206.59e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 480 970 0 0 {name=l169 lab=ke}
C {lab_pin.sym} 480 1030 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1000 0 0 {name=MK3
l=40u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 1030 0 1 {name=l171 lab=ks}
C {lab_pin.sym} 700 1000 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 740 970 0 1 {name=l173 lab=VDDL}
C {lab_pin.sym} 740 1000 0 1 {name=l174 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1000 0 0 {name=MK4
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 1030 0 1 {name=l175 lab=kn}
C {lab_pin.sym} 940 1000 0 0 {name=l176 lab=k1}
C {lab_pin.sym} 980 970 0 1 {name=l177 lab=VDDL}
C {lab_pin.sym} 980 1000 0 1 {name=l178 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MK5
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 970 0 1 {name=l179 lab=kn}
C {lab_pin.sym} 1180 1000 0 0 {name=l180 lab=kn}
C {lab_pin.sym} 1220 1030 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1000 0 0 {name=MK6
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 970 0 1 {name=l183 lab=ks}
C {lab_pin.sym} 1420 1000 0 0 {name=l184 lab=kn}
C {lab_pin.sym} 1460 1030 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1460 1000 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1000 0 0 {name=MK7
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 970 0 1 {name=l187 lab=k1}
C {lab_pin.sym} 1660 1000 0 0 {name=l188 lab=ks}
C {lab_pin.sym} 1700 1030 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 1700 1000 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MK8
l=4u
w=24u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1230 0 1 {name=l191 lab=kg}
C {lab_pin.sym} -20 1200 0 0 {name=l192 lab=k1}
C {lab_pin.sym} 20 1170 0 1 {name=l193 lab=VDDL}
C {lab_pin.sym} 20 1200 0 1 {name=l194 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1200 0 0 {name=MK9
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 1170 0 1 {name=l195 lab=kg}
C {lab_pin.sym} 220 1200 0 0 {name=l196 lab=kg}
C {lab_pin.sym} 260 1230 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 260 1200 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1200 0 0 {name=MK10
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1170 0 1 {name=l199 lab=kg}
C {lab_pin.sym} 460 1200 0 0 {name=l200 lab=HOLD}
C {lab_pin.sym} 500 1230 0 1 {name=l201 lab=VGB}
C {lab_pin.sym} 500 1200 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/rppd.sym} 720 1200 0 0 {name=RKA
w=0.5e-6
l=218e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 1170 0 0 {name=l203 lab=VDDL}
C {lab_pin.sym} 720 1230 0 0 {name=l204 lab=vk}
C {sg13g2_pr/rppd.sym} 960 1200 0 0 {name=RKB
w=0.5e-6
l=262.23e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 960 1170 0 0 {name=l205 lab=vk}
C {lab_pin.sym} 960 1230 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MK11
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1230 0 1 {name=l207 lab=gn}
C {lab_pin.sym} 1180 1200 0 0 {name=l208 lab=k1}
C {lab_pin.sym} 1220 1170 0 1 {name=l209 lab=VDDL}
C {lab_pin.sym} 1220 1200 0 1 {name=l210 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=MK12
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 1170 0 1 {name=l211 lab=gn}
C {lab_pin.sym} 1420 1200 0 0 {name=l212 lab=gn}
C {lab_pin.sym} 1460 1230 0 1 {name=l213 lab=vk}
C {lab_pin.sym} 1460 1200 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1680 1200 0 0 {name=CK1
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 1170 0 0 {name=l215 lab=gn}
C {lab_pin.sym} 1680 1230 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MK13
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 1 {name=l217 lab=kf}
C {lab_pin.sym} -20 1400 0 0 {name=l218 lab=gn}
C {lab_pin.sym} 20 1430 0 1 {name=l219 lab=VCAS}
C {lab_pin.sym} 20 1400 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1400 0 0 {name=MK14
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 1430 0 1 {name=l221 lab=kf}
C {lab_pin.sym} 220 1400 0 0 {name=l222 lab=holdd}
C {lab_pin.sym} 260 1370 0 1 {name=l223 lab=VDDL}
C {lab_pin.sym} 260 1400 0 1 {name=l224 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1400 0 0 {name=MK15
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1370 0 1 {name=l225 lab=ks2}
C {lab_pin.sym} 460 1400 0 0 {name=l226 lab=kn}
C {lab_pin.sym} 500 1430 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 500 1400 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1400 0 0 {name=MK16
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 1370 0 1 {name=l229 lab=VCAS}
C {lab_pin.sym} 700 1400 0 0 {name=l230 lab=HOLD}
C {lab_pin.sym} 740 1430 0 1 {name=l231 lab=ks2}
C {lab_pin.sym} 740 1400 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1400 0 0 {name=MK17
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 1430 0 1 {name=l233 lab=kf}
C {lab_pin.sym} 940 1400 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} 980 1370 0 1 {name=l235 lab=VDDL}
C {lab_pin.sym} 980 1400 0 1 {name=l236 lab=VDDL}
