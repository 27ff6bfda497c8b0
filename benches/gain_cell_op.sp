Gain cell operating point at tt and 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include inductor2.spice
.include cell.spice

* Bias as in the Y-parameter bench
vg g 0 dc 0.64
vd d 0 dc 1.9
vcas vcas 0 dc 1.3
x1 g d vcas 0 gain_cell

.control
set num_threads=1
op

* Write a record of each transistor for the voltage check
let m1_vgs = v(g)
let m1_vgd = v(g) - v(x1.mid1)
let m1_vds = v(x1.mid1)
let m1_vdb = v(x1.mid1)
let m1_vsb = 0
echo "mos x1.xm1 sg13_lv_nmos vgs=$&m1_vgs vgd=$&m1_vgd vds=$&m1_vds vdb=$&m1_vdb vsb=$&m1_vsb"
let m2_vgs = v(x1.cg) - v(x1.mid2)
let m2_vgd = v(x1.cg) - v(d)
let m2_vds = v(d) - v(x1.mid2)
let m2_vdb = v(d)
let m2_vsb = v(x1.mid2)
echo "mos x1.xm2 sg13_lv_nmos vgs=$&m2_vgs vgd=$&m2_vgd vds=$&m2_vds vdb=$&m2_vdb vsb=$&m2_vsb"
.endc
.end
