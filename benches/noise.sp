dist_amp noise bench, netlisted by xschem from xschem/tb_noise.sch (make netlist)
**.subckt tb_noise
VDD vdd 0 dc {vdd}
VDDL vddl 0 dc {vdrain}
VEN en 0 dc {vdd}
VIN src 0 dc 0 ac 1
xdut in out en vdd vddl 0 dist_amp
**** begin user architecture code

.include $ROOT/models/dist_amp_k.spice
RS src in 50
RL out 0 50 noisy=0
.control
set num_threads=1
noise v(out) vin lin 77 1e9 20e9
setplot noise1
let source_kelvin = 0 * inoise_spectrum + @rs[temp] + 273.15
let source_ohm = 0 * inoise_spectrum + @rs[resistance]
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum source_kelvin source_ohm
.endc

**** end user architecture code
**.ends
.end
