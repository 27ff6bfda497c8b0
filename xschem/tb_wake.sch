v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amplifier testbench wake, written by friar-ladder schematic} -200 -500 0 0 0.4 0.4 {}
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
value="dc \{vdd\} pwl(0 0 2n 0 2.1n \{vdd\} 62n \{vdd\} 62.1n 0 67n 0 67.1n \{vdd\} 127n \{vdd\} 127.1n 0 177n 0 177.1n \{vdd\} 237n \{vdd\} 237.1n 0 1237n 0 1237.1n \{vdd\})"
savecurrent=false
}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=en}
C {lab_pin.sym} 480 30 0 0 {name=l6 lab=0}
C {vsource.sym} 720 0 0 0 {name=VP1
value="dc 0 ac 1 portnum 1 z0 50"
savecurrent=false
}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=in}
C {lab_pin.sym} 720 30 0 0 {name=l8 lab=tone}
C {vsource.sym} 960 0 0 0 {name=VP2
value="dc 0 ac 0 portnum 2 z0 50"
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
btone tone 0 v=0.02*sin(2*3.14159265358979*5e+09*time)*v(gate)
vgate gate 0 pwl(0 1 240n 1 240.1n 0 1234n 0 1234.1n 1)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 1 5e+09 5e+09
wrdata s21.txt S_2_1
tran 5p 1297n 0 25p
wrdata wake.txt v(out) v(tone) v(en)
let m1_vgs = abs(v(xdut.g1))
meas tran m1_vgs_max_v max m1_vgs
let m1_vds = abs(v(xdut.xcell1.mid1))
meas tran m1_vds_max_v max m1_vds
let m1_vgd = abs(v(xdut.g1)-v(xdut.xcell1.mid1))
meas tran m1_vgd_max_v max m1_vgd
let m2_vgs = abs(v(xdut.xcell1.cg)-v(xdut.xcell1.mid2))
meas tran m2_vgs_max_v max m2_vgs
let m2_vds = abs(v(xdut.d1)-v(xdut.xcell1.mid2))
meas tran m2_vds_max_v max m2_vds
let m2_vgd = abs(v(xdut.xcell1.cg)-v(xdut.d1))
meas tran m2_vgd_max_v max m2_vgd
let m2_vdb = abs(v(xdut.d1))
meas tran m2_vdb_max_v max m2_vdb
let m2_vsb = abs(v(xdut.xcell1.mid2))
meas tran m2_vsb_max_v max m2_vsb
let follower_vds = abs(v(xdut.xdrv.kf)-v(xdut.vcas))
meas tran follower_vds_max_v max follower_vds
let follower_vgs = abs(v(xdut.xdrv.gn)-v(xdut.vcas))
meas tran follower_vgs_max_v max follower_vgs
let follower_vgd = abs(v(xdut.xdrv.gn)-v(xdut.xdrv.kf))
meas tran follower_vgd_max_v max follower_vgd
let follower_vdb = abs(v(xdut.xdrv.kf))
meas tran follower_vdb_max_v max follower_vdb
let follower_vsb = abs(v(xdut.vcas))
meas tran follower_vsb_max_v max follower_vsb
.endc"}
