Bias cell DC bench, written by bin/friar-ladder schematic -cell bias from the sizes (make netlist)
* The bias cell feeds four cascodes of the sizing's 99 um (18 fingers of
* 5.5 um, Lm shorted) on a drain line fed through RD beside the 16.1 nH choke,
* as the feed bench chose, from the drain-line supply behind a 2.7 ohm header.
* Cell 1's drain current is read; the law's current at this corner is worked
* out from the temperature and from a 2 um by 20 um rppd, which reads
* 2619.5 ohm at typical and 27 C.

vsup sup 0 dc {vdrain}
rhead sup vdl 2.7
vvdd vdd 0 dc {vdd}
vhold hold 0 dc 0
vbias vdl vdlb dc 0
vbvdd vdd vddb dc 0
xdut vddb vdlb hold vgb vcas line 0 bias

* Reverse end of the drain line: RD and the choke, each read by a 0 V source
vrd vdl rdv dc 0
xrd line rdv 0 rppd w=10u l=1.65u
vch vdl chv dc 0
xch line chv 0 inductor2 w=4u s=2.1u d=160u nr_r=7

* Four cascodes at the drain line, each cascode gate through its rppd
vcell line d1 dc 0
xm2_1 d1 cg1 x1 0 sg13_lv_nmos w=99u l=0.13u ng=18
xm1_1 x1 vgb 0 0 sg13_lv_nmos w=99u l=0.13u ng=18
xrc1 vcas cg1 0 rppd w=1u l=3.7u
xm2_2 line cg2 x2 0 sg13_lv_nmos w=99u l=0.13u ng=18
xm1_2 x2 vgb 0 0 sg13_lv_nmos w=99u l=0.13u ng=18
xrc2 vcas cg2 0 rppd w=1u l=3.7u
xm2_3 line cg3 x3 0 sg13_lv_nmos w=99u l=0.13u ng=18
xm1_3 x3 vgb 0 0 sg13_lv_nmos w=99u l=0.13u ng=18
xrc3 vcas cg3 0 rppd w=1u l=3.7u
xm2_4 line cg4 x4 0 sg13_lv_nmos w=99u l=0.13u ng=18
xm1_4 x4 vgb 0 0 sg13_lv_nmos w=99u l=0.13u ng=18
xrc4 vcas cg4 0 rppd w=1u l=3.7u

* Temperature and rppd of this corner for the law; the probe takes no
* mismatch, since it measures the law and is no part of the design
btemp tk 0 v=temper
vprobe rp 0 dc 1
xprobe rp 0 0 rppd w=2u l=20u mm_ok=0

* Settled state at tt from the sizes, the operating point's starting guess
.nodeset v(vdl)=1.954 v(line)=1.793 v(vgb)=0.6466 v(vcas)=1.432

.control
set num_threads=1
op
let icell = i(vcell) * 1e3
* Law: 3.965 mA (1 T / 300.15 K + 0) / (R / R at typical and 27 C)
let ratio = (1 / (-i(vprobe))) / 2619.5
let law = 3.96536 * (1 * (v(tk) + 273.15) / 300.15 + 0) / ratio
let err = 100 * (icell / law - 1)
let idl = i(vbias) * 1e3
let idd = i(vbvdd) * 1e3
let ird = i(vrd) * 1e3
let ichoke = i(vch) * 1e3
let cells_err = 100 * ((ird + ichoke) / (4 * law) - 1)
let vr1 = v(xdut.e2) * 1e3
let vgbv = v(vgb)
let vcasv = v(vcas)
let vlinev = v(line)
let p3 = v(vdl) - v(xdut.dr)
let mr1 = v(xdut.xr)
let mr2 = v(xdut.dr) - v(xdut.xr)
let m1 = v(x1)
let m2 = v(line) - v(x1)
let m2gd = v(vcas) - v(line)
echo "icell_ma = $&icell"
echo "law_ma = $&law"
echo "cell_err_pct = $&err"
echo "idl_ma = $&idl"
echo "idd_ma = $&idd"
echo "ird_ma = $&ird"
echo "ichoke_ma = $&ichoke"
echo "cells_err_pct = $&cells_err"
echo "dvbe_mv = $&vr1"
echo "vgb_v = $&vgbv"
echo "vcas_v = $&vcasv"
echo "vline_v = $&vlinev"
echo "p3_vsd_v = $&p3"
echo "replica_m1_vds_v = $&mr1"
echo "replica_m2_vds_v = $&mr2"
echo "cell_m1_vds_v = $&m1"
echo "cell_m2_vds_v = $&m2"
echo "cell_m2_vgd_v = $&m2gd"
.endc
.end
