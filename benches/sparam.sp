dist_amp sparam bench, netlisted by xschem from xschem/tb_sparam.sch (make netlist)
**.subckt tb_sparam
VDD vdd 0 dc {vdd}
VDDL vddl 0 dc {vdrain}
VEN en 0 dc {vdd}
VP1 in 0 dc 0 ac 1 portnum 1 z0 50
VP2 out 0 dc 0 ac 0 portnum 2 z0 50
xdut in out en vdd vddl 0 dist_amp
**** begin user architecture code

.include $ROOT/models/dist_amp_k.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp dec 20 10e6 1e9
wrdata low.txt S_1_1 S_2_1 S_1_2 S_2_2
sp lin 237 1e9 60e9
wrdata high.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

**** end user architecture code
**.ends
.end
