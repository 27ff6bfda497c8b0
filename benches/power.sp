dist_amp power bench, netlisted by xschem from xschem/tb_power.sch (make netlist)
**.subckt tb_power
VDD vdd 0 dc {vdd}
VDDL vddl 0 dc {vdrain}
VEN en 0 dc {vdd}
VIN in 0 dc 0
VOUT out 0 dc 0
xdut in out en vdd vddl 0 dist_amp
**** begin user architecture code

.include $ROOT/models/dist_amp_k.spice
.control
set num_threads=1
op
let p_vdd = -v(vdd) * i(vdd) * 1e3
let p_vddl = -v(vddl) * i(vddl) * 1e3
let p_en = -v(en) * i(ven) * 1e3
let total = p_vdd + p_vddl + p_en
let i_vddl = -i(vddl) * 1e3
let i_vdd = -i(vdd) * 1e3
echo power_mw = $&total
echo vdd_mw = $&p_vdd
echo vddl_mw = $&p_vddl
echo vddl_ma = $&i_vddl
echo vdd_ma = $&i_vdd
alter ven dc = 0
op
let pd = (-i(vdd) - i(vddl) - i(ven)) * 1e6
let pd_vddl = -i(vddl) * 1e6
let pd_vdd = -i(vdd) * 1e6
echo pd_current_ua = $&pd
echo pd_vddl_ua = $&pd_vddl
echo pd_vdd_ua = $&pd_vdd
.endc

**** end user architecture code
**.ends
.end
