Bias cell release bench, written by bin/friar-ladder schematic -cell bias from the sizes (make netlist)
* The enable driver switches VDL and releases the bias cell. EN is low
* for 1 us and rises at 1000 ns, falls at 1100 ns and rises at 1150 ns,
* falls at 1250 ns and rises at 1255 ns. VGB carries its bypass of
* 31.8 pF (a 145.62 um cap_cmim) and VDL 6 cap_cmim of 70 um. Four cascodes of the
* sizing's 99 um stand on a drain line fed through RD beside the 16.1 nH
* choke, each cascode gate through 1032 ohm of rppd with a 30 um cap_cmim,
* and VLINE reads the drain line. Each settling time runs from a rise of
* EN to the last time VGB or VCAS lies outside 1 % of the value that it
* holds 95 ns later, 0 if it never leaves it. The greatest voltages of
* cell 1's devices from 900 ns on are printed for the voltage check.

vsup sup 0 dc {vdrain}
vvdd vdd 0 dc {vdd}
ven en 0 pwl(0 0 1000n 0 1000.2n {vdd} 1100n {vdd} 1100.2n 0 1150n 0 1150.2n {vdd}
+ 1250n {vdd} 1250.2n 0 1255n 0 1255.2n {vdd})
xdrv en vdd sup vdl hold vgb vcas 0 enable_driver
xdut vdd vdl hold vgb vcas line 0 bias
xcb vgb 0 cap_cmim w=145.62u l=145.62u
xcdl1 vdl 0 cap_cmim w=70u l=70u
xcdl2 vdl 0 cap_cmim w=70u l=70u
xcdl3 vdl 0 cap_cmim w=70u l=70u
xcdl4 vdl 0 cap_cmim w=70u l=70u
xcdl5 vdl 0 cap_cmim w=70u l=70u
xcdl6 vdl 0 cap_cmim w=70u l=70u

* Reverse end of the drain line: RD and the choke
xrd line vdl 0 rppd w=10u l=1.65u
xch line vdl 0 inductor2 w=4u s=2.1u d=160u nr_r=7

* Four cascodes at the drain line, each cascode gate through its rppd and bypass
xm2_1 line g1 x1 0 sg13_lv_nmos w=99u l=0.13u ng=18
xm1_1 x1 vgb 0 0 sg13_lv_nmos w=99u l=0.13u ng=18
xr1 vcas g1 0 rppd w=1u l=3.7u
xc1 g1 0 cap_cmim w=30u l=30u
xm2_2 line g2 x2 0 sg13_lv_nmos w=99u l=0.13u ng=18
xm1_2 x2 vgb 0 0 sg13_lv_nmos w=99u l=0.13u ng=18
xr2 vcas g2 0 rppd w=1u l=3.7u
xc2 g2 0 cap_cmim w=30u l=30u
xm2_3 line g3 x3 0 sg13_lv_nmos w=99u l=0.13u ng=18
xm1_3 x3 vgb 0 0 sg13_lv_nmos w=99u l=0.13u ng=18
xr3 vcas g3 0 rppd w=1u l=3.7u
xc3 g3 0 cap_cmim w=30u l=30u
xm2_4 line g4 x4 0 sg13_lv_nmos w=99u l=0.13u ng=18
xm1_4 x4 vgb 0 0 sg13_lv_nmos w=99u l=0.13u ng=18
xr4 vcas g4 0 rppd w=1u l=3.7u
xc4 g4 0 cap_cmim w=30u l=30u

* State with EN low from the sizes, the starting guess of the operating
* point that the release starts from
.nodeset v(xdrv.enb)=1.2 v(xdrv.xa)=2 v(xdrv.xb)=0 v(xdrv.b1)=0 v(xdrv.b2)=2
+ v(xdrv.b3)=0 v(xdrv.hg)=2 v(xdrv.holdb)=0 v(hold)=2 v(xdrv.holdd)=0
+ v(vdl)=0 v(line)=0 v(vgb)=0.6466 v(vcas)=1.154
.option rshunt=1e15

.control
set num_threads=1
tran 20p 1350n 900n 200p
meas tran vcas_hold_max_v max v(vcas) from=900n to=1000n
meas tran vgb_hold_max_v max v(vgb) from=900n to=1000n
let m2vds = v(line) - v(x1)
let m2vgs = v(g1) - v(x1)
let m2vgd = v(line) - v(g1)
let m1vds = v(x1)
meas tran m2_vds_max_v max m2vds from=900n to=1350n
meas tran m2_vgs_max_v max m2vgs from=900n to=1350n
meas tran m2_vdg_max_v max m2vgd from=900n to=1350n
meas tran m1_vds_max_v max m1vds from=900n to=1350n
meas tran m1_vgs_max_v max v(vgb) from=900n to=1350n
let m1vdg = v(x1) - v(vgb)
meas tran m1_vdg_max_v max m1vdg from=900n to=1350n
meas tran m2_vdb_max_v max v(line) from=900n to=1350n
foreach edge 1000 1150 1255
  let t0 = $edge * 1e-9
  let t1 = t0 + 95e-9
  meas tran vgb_end find v(vgb) at=$&t1
  meas tran vcas_end find v(vcas) at=$&t1
  let window = (time ge t0) * (time le t1)
  let gout = vecmax(time * window * (abs(v(vgb) - vgb_end) gt 0.01 * abs(vgb_end)))
  let cout = vecmax(time * window * (abs(v(vcas) - vcas_end) gt 0.01 * abs(vcas_end)))
  let gns = abs((gout gt t0) * (gout - t0)) * 1e9
  let cns = abs((cout gt t0) * (cout - t0)) * 1e9
  echo "vgb_settle_ns = $&gns"
  echo "vcas_settle_ns = $&cns"
end
.endc
.end
