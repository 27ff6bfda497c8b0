v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amplifier testbench linearity, written by friar-ladder schematic} -200 -500 0 0 0.4 0.4 {}
C {vsource.sym} 0 0 0 0 {name=VDD
value="dc \{vdd\}"
savecurrent=false
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 240 0 0 0 {name=VDDL
value="dc \{vdrain\}"
savecurrent=false
}
C {lab_pin.sym} 240 -30 0 0 {name=l3 lab=vddl}
C {lab_pin.sym} 240 30 0 0 {name=l4 lab=0}
C {vsource.sym} 480 0 0 0 {name=VEN
value="dc \{vdd\}"
savecurrent=false
}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=en}
C {lab_pin.sym} 480 30 0 0 {name=l6 lab=0}
C {vsource.sym} 720 0 0 0 {name=VTONE1
value="dc 0 sin(0 0.0355656 9.9e9)"
savecurrent=false
}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=tone}
C {lab_pin.sym} 720 30 0 0 {name=l8 lab=0}
C {vsource.sym} 960 0 0 0 {name=VTONE2
value="dc 0 sin(0 0.0355656 10.1e9)"
savecurrent=false
}
C {lab_pin.sym} 960 -30 0 0 {name=l9 lab=src}
C {lab_pin.sym} 960 30 0 0 {name=l10 lab=tone}
C {dist_amp.sym} 1200 0 0 0 {name=xdut}
C {lab_pin.sym} 1120 0 0 0 {name=l11 lab=in}
C {lab_pin.sym} 1120 20 0 0 {name=l12 lab=out}
C {lab_pin.sym} 1120 40 0 0 {name=l13 lab=en}
C {lab_pin.sym} 1120 60 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1120 80 0 0 {name=l15 lab=vddl}
C {lab_pin.sym} 1120 100 0 0 {name=l16 lab=0}
C {code_shown.sym} -600 200 0 0 {name=s1 only_toplevel=false value=".include $ROOT/models/dist_amp_k.spice
RS src in 50
RL out 0 50
.control
set num_threads=1
option reltol=1e-5 vntol=1e-9 abstol=1e-15
tran 0.5e-12 2e-08 0 0.5e-12
linearize v(src) v(out)
set wr_singlescale
set wr_vecnames
wrdata tones.txt v(src) v(out)
.endc"}
