PFEED probe, sg13_hv_pmos at 0.25 V source-drain
.lib cornerMOShv.lib mos_tt
.param wp=100u
vs s 0 2.0
vg g 0 dc 1.0
vd d 0 dc 1.75 ac 1
xp d g s s sg13_hv_pmos w={wp} l=0.45u ng=10 m=1
.control
set num_threads=1
echo "vsg id_per_um"
foreach vgv 1.2 1.1 1.0 0.9 0.8 0.6 0.4 0.2 0.0
  alter vg dc = $vgv
  op
  let idum = -i(vd)/100
  echo "vg=$vgv id_uA_per_um=$&idum"
end
alter vg dc = 1.0
ac lin 1 1e9 1e9
let cdd = imag(i(vd))/(2*3.14159265*1e9)/100
print -cdd
.endc
.end
