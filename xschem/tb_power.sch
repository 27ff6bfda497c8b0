v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amplifier testbench power, written by friar-ladder schematic} -200 -500 0 0 0.4 0.4 {}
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
value="dc 0"
savecurrent=false
}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=in}
C {lab_pin.sym} 720 30 0 0 {name=l8 lab=0}
C {vsource.sym} 960 0 0 0 {name=VOUT
value="dc 0"
savecurrent=false
}
C {lab_pin.sym} 960 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 960 30 0 0 {name=l10 lab=0}
C {dist_amp.sym} 1200 0 0 0 {name=xdut}
C {lab_pin.sym} 1120 0 0 0 {name=l11 lab=in}
C {lab_pin.sym} 1120 20 0 0 {name=l12 lab=out}
C {lab_pin.sym} 1120 40 0 0 {name=l13 lab=en}
C {lab_pin.sym} 1120 60 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1120 80 0 0 {name=l15 lab=vddl}
C {lab_pin.sym} 1120 100 0 0 {name=l16 lab=0}
C {code_shown.sym} -600 200 0 0 {name=s1 only_toplevel=false value=".include $ROOT/models/dist_amp_k.spice
.control
set num_threads=1
op
let p_vdd = -v(vdd) * i(vdd) * 1e3
let p_vddl = -v(vddl) * i(vddl) * 1e3
let p_en = -v(en) * i(ven) * 1e3
let total = p_vdd + p_vddl + p_en
let i_vddl = -i(vddl) * 1e3
let i_vdd = -i(vdd) * 1e3
echo power_mw = $&total
echo vdd_mw = $&p_vdd
echo vddl_mw = $&p_vddl
echo vddl_ma = $&i_vddl
echo vdd_ma = $&i_vdd
alter ven dc = 0
op
let pd = (-i(vdd) - i(vddl) - i(ven)) * 1e6
let pd_vddl = -i(vddl) * 1e6
let pd_vdd = -i(vdd) * 1e6
echo pd_current_ua = $&pd
echo pd_vddl_ua = $&pd_vddl
echo pd_vdd_ua = $&pd_vdd
.endc"}
