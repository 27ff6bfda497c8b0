Second simulation of one characterisation point
.lib cornerMOSlv.lib SECTION
.temp TEMPERATURE

* One device as in the tables, drain held at VDS
vg g 0 dc VGS pwl(0 VGS 1n VGS 1.1n VSTEP)
vd d 0 dc VDS
x1 d g 0 0 sg13_lv_nmos w=110u l=LENGTHu ng=20

* A copy with 1 mV at 10 GHz on its gate
vs s 0 dc VGS sin(VGS 1m 10G)
vds ds 0 dc VDS
x2 ds s 0 0 sg13_lv_nmos w=110u l=LENGTHu ng=20

.control
set num_threads=1

* Take gm from a finite difference of ID, 5 mV each side
alter vg dc = VLOW
op
let id_low = -i(vd)
echo "check id_low $&id_low"
alter vg dc = VHIGH
op
let id_high = -i(vd)
echo "check id_high $&id_high"

* Take Cgg from the charge of a 10 mV gate step
alter vg dc = VGS
tran 2p 3n
let ig = -i(vg)
meas tran charge integ ig from=0.9n to=2.5n
echo "check charge $&charge"

* Take Cdg from the drain current in quadrature with the gate, five periods
tran 0.2p 1n
let quadrature = -i(vds) * cos(2 * pi * 1e10 * time)
meas tran cosine integ quadrature from=0.5n to=1n
echo "check cosine $&cosine"
.endc
.end
