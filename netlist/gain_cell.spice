* gain_cell, netlisted by xschem from xschem/gain_cell.sch (make netlist)
.subckt gain_cell G D VCAS VSS

*.PININFO G:B D:B VCAS:B VSS:B
XM1 mid1 G VSS VSS sg13_lv_nmos w=99u l=0.13u ng=18 m=1
XLm mid2 mid1 VSS inductor2 w=17e-6 s=2.1e-6 d=73.14e-6 nr_r=1
XM2 D cg mid2 VSS sg13_lv_nmos w=99u l=0.13u ng=18 m=1
XR1 VCAS cg VSS rppd w=1e-6 l=3.7e-6 m=1 b=0
XC1 cg VSS cap_cmim w=30e-6 l=30e-6 m=1
.ends
