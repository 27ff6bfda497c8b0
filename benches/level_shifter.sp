Enable driver level-shifter bench
* VDD is up and EN low from the start while VDDL ramps from 0 V over 100 ns,
* so the level shifter must come up with the header off and HOLD high. EN
* then rises at 300 ns and falls at 400 ns. VDL carries a 44 pF bypass and a
* 110 ohm load, about the cells' current; VGB and VCAS carry their bypasses.
* The delays run from each EN edge to the half swing of HOLD and of the
* header's gate, and to VDL at 90 % of VDDL.
vdd vdd 0 dc {vdd}
vddl vddl 0 pwl(0 0 100n {vdrain})
ven en 0 pwl(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)
xdrv en vdd vddl vdl hold vgb vcas 0 enable_driver
cdl vdl 0 44p
rdl vdl 0 110
cgb vgb 0 31.8p
ccas vcas 0 5.4p
.control
set num_threads=1
tran 0.1n 500n
meas tran gate_up find v(xdrv.hg) at=290n
meas tran hold_up find v(hold) at=290n
meas tran vdl_up_max max v(vdl) from=0 to=290n
let feed = abs(i(vdd))
meas tran vdd_feed_max_ua max feed from=0 to=290n
meas tran supply find v(vddl) at=290n
let half = supply / 2
let high = 0.9 * supply
meas tran hold_fall when v(hold)=$&half fall=1 from=300n
meas tran gate_fall when v(xdrv.hg)=$&half fall=1 from=300n
meas tran vdl_rise when v(vdl)=$&high rise=1 from=300n
meas tran gate_rise when v(xdrv.hg)=$&half rise=1 from=400n
meas tran hold_rise when v(hold)=$&half rise=1 from=400n
let gate_share = gate_up / supply
let hold_share = hold_up / supply
let vdl_mv = vdl_up_max * 1e3
let feed_ua = vdd_feed_max_ua * 1e6
let enable_hold_ns = (hold_fall - 300.05e-9) * 1e9
let enable_gate_ns = (gate_fall - 300.05e-9) * 1e9
let enable_vdl_ns = (vdl_rise - 300.05e-9) * 1e9
let disable_gate_ns = (gate_rise - 400.05e-9) * 1e9
let disable_hold_ns = (hold_rise - 400.05e-9) * 1e9
echo power_up_gate_share = $&gate_share
echo power_up_hold_share = $&hold_share
echo power_up_vdl_mv = $&vdl_mv
echo power_up_vdd_feed_ua = $&feed_ua
echo enable_hold_ns = $&enable_hold_ns
echo enable_gate_ns = $&enable_gate_ns
echo enable_vdl_ns = $&enable_vdl_ns
echo disable_gate_ns = $&disable_gate_ns
echo disable_hold_ns = $&disable_hold_ns
.endc
.end
