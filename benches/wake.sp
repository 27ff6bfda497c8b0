dist_amp wake bench, netlisted by xschem from xschem/tb_wake.sch (make netlist)
**.subckt tb_wake
VDD vdd 0 dc {vdd}
VDDL vddl 0 dc {vdrain}
VEN en 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd} 62n {vdd} 62.1n 0 67n 0 67.1n {vdd} 127n {vdd} 127.1n 0 177n 0 177.1n {vdd} 237n {vdd} 237.1n
+ 0 1237n 0 1237.1n {vdd})
VP1 in tone dc 0 ac 1 portnum 1 z0 50
VP2 out 0 dc 0 ac 0 portnum 2 z0 50
xdut in out en vdd vddl 0 dist_amp
**** begin user architecture code

.include $ROOT/models/dist_amp_k.spice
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
.endc

**** end user architecture code
**.ends
.end
