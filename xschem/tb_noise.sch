v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amplifier testbench noise, written by friar-ladder schematic} -200 -500 0 0 0.4 0.4 {}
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
C {vsource.sym} 720 0 0 0 {name=VIN
value="dc 0 ac 1"
savecurrent=false
}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=src}
C {lab_pin.sym} 720 30 0 0 {name=l8 lab=0}
C {dist_amp.sym} 960 0 0 0 {name=xdut}
C {lab_pin.sym} 880 0 0 0 {name=l9 lab=in}
C {lab_pin.sym} 880 20 0 0 {name=l10 lab=out}
C {lab_pin.sym} 880 40 0 0 {name=l11 lab=en}
C {lab_pin.sym} 880 60 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 880 80 0 0 {name=l13 lab=vddl}
C {lab_pin.sym} 880 100 0 0 {name=l14 lab=0}
C {code_shown.sym} -600 200 0 0 {name=s1 only_toplevel=false value=".include $ROOT/models/dist_amp_k.spice
RS src in 50
RL out 0 50 noisy=0
.control
set num_threads=1
noise v(out) vin lin 77 1e9 20e9
setplot noise1
let source_kelvin = 0 * inoise_spectrum + @rs[temp] + 273.15
let source_ohm = 0 * inoise_spectrum + @rs[resistance]
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum source_kelvin source_ohm
.endc"}
