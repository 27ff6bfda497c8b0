v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Distributed amplifier, written by friar-ladder schematic from the sizes} -200 -500 0 0 0.4 0.4 {}
C {iopin.sym} -600 -360 0 1 {name=p1 lab=IN}
C {iopin.sym} -600 -320 0 1 {name=p2 lab=OUT}
C {iopin.sym} -600 -280 0 1 {name=p3 lab=EN}
C {iopin.sym} -600 -240 0 1 {name=p4 lab=VDD}
C {iopin.sym} -600 -200 0 1 {name=p5 lab=VDDL}
C {iopin.sym} -600 -160 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CIN
model=cap_cmim
w=145.62e-6
l=145.62e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gin}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=COUT
model=cap_cmim
w=145.62e-6
l=145.62e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 240 -30 0 0 {name=l3 lab=dout}
C {lab_pin.sym} 240 30 0 0 {name=l4 lab=OUT}
C {inductor2.sym} 480 0 0 0 {name=LGH1
spiceprefix=X
w=14e-6
s=2.1e-6
d=29.37e-6
nr_r=2
}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=gin}
C {lab_pin.sym} 480 30 0 0 {name=l6 lab=g1}
C {lab_pin.sym} 510 30 0 1 {name=l7 lab=VSS}
C {inductor2.sym} 720 0 0 0 {name=LG1
spiceprefix=X
w=11e-6
s=2.1e-6
d=22.62e-6
nr_r=3
}
C {lab_pin.sym} 720 -30 0 0 {name=l8 lab=g1}
C {lab_pin.sym} 720 30 0 0 {name=l9 lab=g2}
C {lab_pin.sym} 750 30 0 1 {name=l10 lab=VSS}
C {inductor2.sym} 960 0 0 0 {name=LG2
spiceprefix=X
w=11e-6
s=2.1e-6
d=22.62e-6
nr_r=3
}
C {lab_pin.sym} 960 -30 0 0 {name=l11 lab=g2}
C {lab_pin.sym} 960 30 0 0 {name=l12 lab=g3}
C {lab_pin.sym} 990 30 0 1 {name=l13 lab=VSS}
C {inductor2.sym} 1200 0 0 0 {name=LG3
spiceprefix=X
w=11e-6
s=2.1e-6
d=22.62e-6
nr_r=3
}
C {lab_pin.sym} 1200 -30 0 0 {name=l14 lab=g3}
C {lab_pin.sym} 1200 30 0 0 {name=l15 lab=g4}
C {lab_pin.sym} 1230 30 0 1 {name=l16 lab=VSS}
C {inductor2.sym} 1440 0 0 0 {name=LGH2
spiceprefix=X
w=14e-6
s=2.1e-6
d=29.37e-6
nr_r=2
}
C {lab_pin.sym} 1440 -30 0 0 {name=l17 lab=g4}
C {lab_pin.sym} 1440 30 0 0 {name=l18 lab=gout}
C {lab_pin.sym} 1470 30 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RG
w=10e-6
l=1.65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 -30 0 0 {name=l20 lab=gout}
C {lab_pin.sym} 1680 30 0 0 {name=l21 lab=vgb}
C {inductor2.sym} 0 200 0 0 {name=LDH1
spiceprefix=X
w=14e-6
s=2.1e-6
d=29.37e-6
nr_r=2
}
C {lab_pin.sym} 0 170 0 0 {name=l22 lab=din}
C {lab_pin.sym} 0 230 0 0 {name=l23 lab=d1}
C {lab_pin.sym} 30 230 0 1 {name=l24 lab=VSS}
C {inductor2.sym} 240 200 0 0 {name=LD1
spiceprefix=X
w=11e-6
s=2.1e-6
d=22.62e-6
nr_r=3
}
C {lab_pin.sym} 240 170 0 0 {name=l25 lab=d1}
C {lab_pin.sym} 240 230 0 0 {name=l26 lab=d2}
C {lab_pin.sym} 270 230 0 1 {name=l27 lab=VSS}
C {inductor2.sym} 480 200 0 0 {name=LD2
spiceprefix=X
w=11e-6
s=2.1e-6
d=22.62e-6
nr_r=3
}
C {lab_pin.sym} 480 170 0 0 {name=l28 lab=d2}
C {lab_pin.sym} 480 230 0 0 {name=l29 lab=d3}
C {lab_pin.sym} 510 230 0 1 {name=l30 lab=VSS}
C {inductor2.sym} 720 200 0 0 {name=LD3
spiceprefix=X
w=11e-6
s=2.1e-6
d=22.62e-6
nr_r=3
}
C {lab_pin.sym} 720 170 0 0 {name=l31 lab=d3}
C {lab_pin.sym} 720 230 0 0 {name=l32 lab=d4}
C {lab_pin.sym} 750 230 0 1 {name=l33 lab=VSS}
C {inductor2.sym} 960 200 0 0 {name=LDH2
spiceprefix=X
w=14e-6
s=2.1e-6
d=29.37e-6
nr_r=2
}
C {lab_pin.sym} 960 170 0 0 {name=l34 lab=d4}
C {lab_pin.sym} 960 230 0 0 {name=l35 lab=dout}
C {lab_pin.sym} 990 230 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RD
w=10e-6
l=1.65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 170 0 0 {name=l37 lab=din}
C {lab_pin.sym} 1200 230 0 0 {name=l38 lab=vdl}
C {inductor2.sym} 1440 200 0 0 {name=LCH
spiceprefix=X
w=4e-6
s=2.1e-6
d=160e-6
nr_r=7
}
C {lab_pin.sym} 1440 170 0 0 {name=l39 lab=din}
C {lab_pin.sym} 1440 230 0 0 {name=l40 lab=vdl}
C {lab_pin.sym} 1470 230 0 1 {name=l41 lab=VSS}
C {gain_cell.sym} 1680 200 0 0 {name=xcell1}
C {lab_pin.sym} 1600 200 0 0 {name=l42 lab=g1}
C {lab_pin.sym} 1600 220 0 0 {name=l43 lab=d1}
C {lab_pin.sym} 1600 240 0 0 {name=l44 lab=vcas}
C {lab_pin.sym} 1600 260 0 0 {name=l45 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CP1
model=cap_cmim
w=8.64e-6
l=8.64e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 370 0 0 {name=l46 lab=d1}
C {lab_pin.sym} 0 430 0 0 {name=l47 lab=VSS}
C {gain_cell.sym} 240 400 0 0 {name=xcell2}
C {lab_pin.sym} 160 400 0 0 {name=l48 lab=g2}
C {lab_pin.sym} 160 420 0 0 {name=l49 lab=d2}
C {lab_pin.sym} 160 440 0 0 {name=l50 lab=vcas}
C {lab_pin.sym} 160 460 0 0 {name=l51 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 400 0 0 {name=CP2
model=cap_cmim
w=8.64e-6
l=8.64e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 480 370 0 0 {name=l52 lab=d2}
C {lab_pin.sym} 480 430 0 0 {name=l53 lab=VSS}
C {gain_cell.sym} 720 400 0 0 {name=xcell3}
C {lab_pin.sym} 640 400 0 0 {name=l54 lab=g3}
C {lab_pin.sym} 640 420 0 0 {name=l55 lab=d3}
C {lab_pin.sym} 640 440 0 0 {name=l56 lab=vcas}
C {lab_pin.sym} 640 460 0 0 {name=l57 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 400 0 0 {name=CP3
model=cap_cmim
w=8.64e-6
l=8.64e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 960 370 0 0 {name=l58 lab=d3}
C {lab_pin.sym} 960 430 0 0 {name=l59 lab=VSS}
C {gain_cell.sym} 1200 400 0 0 {name=xcell4}
C {lab_pin.sym} 1120 400 0 0 {name=l60 lab=g4}
C {lab_pin.sym} 1120 420 0 0 {name=l61 lab=d4}
C {lab_pin.sym} 1120 440 0 0 {name=l62 lab=vcas}
C {lab_pin.sym} 1120 460 0 0 {name=l63 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1440 400 0 0 {name=CP4
model=cap_cmim
w=8.64e-6
l=8.64e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1440 370 0 0 {name=l64 lab=d4}
C {lab_pin.sym} 1440 430 0 0 {name=l65 lab=VSS}
C {bias.sym} 1680 400 0 0 {name=xbias}
C {lab_pin.sym} 1600 400 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1600 420 0 0 {name=l67 lab=vdl}
C {lab_pin.sym} 1600 440 0 0 {name=l68 lab=hold}
C {lab_pin.sym} 1600 460 0 0 {name=l69 lab=vgb}
C {lab_pin.sym} 1600 480 0 0 {name=l70 lab=vcas}
C {lab_pin.sym} 1600 500 0 0 {name=l71 lab=din}
C {lab_pin.sym} 1600 520 0 0 {name=l72 lab=VSS}
C {enable_driver.sym} 0 600 0 0 {name=xdrv}
C {lab_pin.sym} -80 600 0 0 {name=l73 lab=EN}
C {lab_pin.sym} -80 620 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} -80 640 0 0 {name=l75 lab=VDDL}
C {lab_pin.sym} -80 660 0 0 {name=l76 lab=vdl}
C {lab_pin.sym} -80 680 0 0 {name=l77 lab=hold}
C {lab_pin.sym} -80 700 0 0 {name=l78 lab=vgb}
C {lab_pin.sym} -80 720 0 0 {name=l79 lab=vcas}
C {lab_pin.sym} -80 740 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 600 0 0 {name=CGB
model=cap_cmim
w=145.62e-6
l=145.62e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 240 570 0 0 {name=l81 lab=vgb}
C {lab_pin.sym} 240 630 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 600 0 0 {name=CDL1
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 480 570 0 0 {name=l83 lab=vdl}
C {lab_pin.sym} 480 630 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 600 0 0 {name=CDL2
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 720 570 0 0 {name=l85 lab=vdl}
C {lab_pin.sym} 720 630 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 600 0 0 {name=CDL3
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 960 570 0 0 {name=l87 lab=vdl}
C {lab_pin.sym} 960 630 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CDL4
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 570 0 0 {name=l89 lab=vdl}
C {lab_pin.sym} 1200 630 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1440 600 0 0 {name=CDL5
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1440 570 0 0 {name=l91 lab=vdl}
C {lab_pin.sym} 1440 630 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1680 600 0 0 {name=CDL6
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 570 0 0 {name=l93 lab=vdl}
C {lab_pin.sym} 1680 630 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CDD
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 770 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 0 830 0 0 {name=l96 lab=VSS}
