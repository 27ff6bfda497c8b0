Gain cell step response at tt and 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include inductor2.spice
.include cell.spice

* Step G by 10 mV from the bench's bias
vg g 0 dc 0.64 pwl(0 0.64 1n 0.64 1.1n 0.65)
vd d 0 dc 1.9
vcas vcas 0 dc 1.3
x1 g d vcas 0 gain_cell

.control
set num_threads=1
tran 2p 4n

* Take the gate charge and the settled drain current step
let ig = -i(vg)
meas tran charge integ ig from=0.9n to=3n
meas tran id_before find i(vd) at=0.95n
meas tran id_after find i(vd) at=3.5n
let cstep_ff = charge / 0.01 * 1e15
let gstep_ms = -(id_after - id_before) / 0.01 * 1000
echo "figure cstep_ff $&cstep_ff"
echo "figure gstep_ms $&gstep_ms"
.endc
.end
