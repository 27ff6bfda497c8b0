dist_amp linearity bench, netlisted by xschem from xschem/tb_linearity.sch (make netlist)
**.subckt tb_linearity
VDD vdd 0 dc {vdd}
VDDL vddl 0 dc {vdrain}
VEN en 0 dc {vdd}
VTONE1 tone 0 dc 0 sin(0 0.0355656 9.9e9)
VTONE2 src tone dc 0 sin(0 0.0355656 10.1e9)
xdut in out en vdd vddl 0 dist_amp
**** begin user architecture code

.include $ROOT/models/dist_amp_k.spice
RS src in 50
RL out 0 50
.control
set num_threads=1
option reltol=1e-5 vntol=1e-9 abstol=1e-15
tran 0.5e-12 2e-08 0 0.5e-12
linearize v(src) v(out)
set wr_singlescale
set wr_vecnames
wrdata tones.txt v(src) v(out)
.endc

**** end user architecture code
**.ends
.end
