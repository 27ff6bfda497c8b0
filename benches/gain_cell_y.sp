Gain cell Y-parameters at tt and 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include inductor2.spice
.include cell.spice

* Bias for about 4 mA, with both ports held at AC ground but one
vg g 0 dc 0.64 ac 1
vd d 0 dc 1.9
vcas vcas 0 dc 1.3
x1 g d vcas 0 gain_cell

.control
set num_threads=1
op
let id_ma = -i(vd) * 1000
echo "figure id_ma $&id_ma"

* Take Y21 at 100 MHz as well, for a check against a step response
ac lin 1 100e6 100e6
let y21_low_ms = mag(-i(vd) / v(g)) * 1000
echo "figure y21_low_ms $&y21_low_ms"

* Take the input capacitance from Y11 at 1 GHz
ac lin 1 1e9 1e9
let y11 = -i(vg) / v(g)
let cin_ff = imag(y11) / (2 * pi * 1e9) * 1e15
echo "figure cin_ff $&cin_ff"

* Take the forward transadmittance at 10 GHz, current into D
ac lin 1 10e9 10e9
let y21 = -i(vd) / v(g)
let y21_ms = mag(y21) * 1000
let y21_deg = ph(y21) * 180 / pi
echo "figure y21_ms $&y21_ms"
echo "figure y21_deg $&y21_deg"
.endc
.end
