# Tests of the enable driver's sizes, netlist and DC and transient behaviour

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::driver
package require ladder::bench
package require ladder::check
package require ladder::testbench

set sizes [::ladder::check::read_sizes [file join $root build size dist_amp.tcl]]
set driver [::ladder::driver::size $sizes]

# Sizes by hand

test header-hand {the header holds 50 mV at slow_hot's current: 11817 ohm um x I / 0.05 V, in whole rows of fingers} -body {
    set current [expr {[dict get $sizes spec stages] * [dict get $sizes budgets slow_hot current_ma] * 1e-3 \
        + $::ladder::size::bias_vdl_current}]
    set hand [expr {11817.0 * $current / 0.05}]
    set header [dict get $driver header]
    list [expr {[dict get $header w_um] >= $hand}] [expr {[dict get $header w_um] - $hand < 10.0 * [dict get $header rows]}] \
        [expr {[dict get $header ng] % [dict get $header rows]}] [near [dict get $header current_ma] [expr {$current * 1e3}] 1e-9]
} -result {1 1 0 ok}

test header-drop-edge {the drawn header drops at most 50 mV, one row of fingers fewer would drop more} -body {
    set header [dict get $driver header]
    set current [expr {[dict get $header current_ma] * 1e-3}]
    set fewer [expr {[dict get $header w_um] - [dict get $header w_um] / [dict get $header rows]}]
    list [expr {[dict get $header drop_mv] <= 50.0}] [expr {11817.0 / $fewer * $current > 0.05}]
} -result {1 1}

test header-guard-edge {a header one row short of the sized one is refused, and the sized one passes} -body {
    set header [dict get $driver header]
    set short [dict replace $header w_um [expr {[dict get $header w_um] * ([dict get $header rows] - 1) / [dict get $header rows]}]]
    list [catch {::ladder::driver::check_header $header 0.9 1.0}] \
        [catch {::ladder::driver::check_header $short 0.9 1.0} message] [string match "driver: a header of * um drops * mV*" $message]
} -result {0 1 1}

test buffer-guard-edge {a buffer just slower than its share of the wake budget is refused} -body {
    set header [dict get $driver header]
    list [catch {::ladder::driver::check_header $header 1.0 1.0}] [catch {::ladder::driver::check_header $header 1.001 1.0} message] $message
} -result {0 1 {driver: the buffer pulls the header's gate in 1.00 ns, over its 1.00 ns of the wake budget}}

test header-gate-hand {the header's gate is 2.2 fF per um of its width} -body {
    near [dict get $driver header gate_pf] [expr {2.2e-3 * [dict get $driver header w_um]}] 1e-9
} -result ok

test buffer-last-hand {the last inverter pulls the gate through VDDL at slow_hot in 5% of the wake budget: C 1.8 V / (130 uA/um W)} -body {
    set stages [dict get $driver buffer stages]
    set last [lindex $stages end]
    set hand [expr {[dict get $driver header gate_pf] * 1e-12 * 1.8 / (130e-6 * [dict get $last n_w_um]) * 1e9}]
    list [near [dict get $driver buffer last_ns] $hand 1e-9] [expr {$hand <= 0.05 * [dict get $sizes spec wake_ns]}] \
        [llength $stages] [dict get [lindex $stages 0] n_w_um]
} -result {ok 1 4 1.5}

test buffer-taper {each inverter is wider than the one before it, and every PMOS twice its NMOS} -body {
    set previous 0
    set found {}
    foreach stage [dict get $driver buffer stages] {
        lappend found [expr {[dict get $stage n_w_um] > $previous}] [expr {[dict get $stage p_w_um] == 2 * [dict get $stage n_w_um]}]
        set previous [dict get $stage n_w_um]
    }
    set found
} -result {1 1 1 1 1 1 1 1}

test shifter-hand {the level shifter's NMOS outdrives its PMOS four times at slow_cold_high: 22.2 uA/um W against 78 uA/um x 1 um x 0.45/1} -body {
    set shifter [dict get $driver shifter]
    set pmos [expr {78.0 * 1.0 * 0.45 / 1.0}]
    list [dict get $shifter n_w_um] [expr {[dict get $shifter n_w_um] * 22.2 / $pmos >= 4.0}] \
        [expr {([dict get $shifter n_w_um] - 2) * 22.2 / $pmos >= 4.0}]
} -result {8.0 1 0}

test keeper-hand {the VGB keeper's RK is VT ln 8 over 1 uA at 300.15 K, 53785 ohm, and its diode takes 0.59 of the cells' density} -body {
    set keeper [dict get $driver keeper]
    set density [expr {[dict get $sizes bias scale] / ([dict get $sizes m1 w_um] * 1e-6)}]
    list [format %.0f [dict get $keeper rk_ohm]] \
        [expr {[dict get $keeper copies] == round(0.59 * $density * 0.5)}] [dict get $keeper diode_l_um]
} -result {53785 1 0.13}

test keeper-vcas-hand {the VCAS keeper's divider of 250 kohm taps 0.546 of VDDL, lifted by 1 uA through 136.5 kohm in parallel with 113.5 kohm: 62.0 mV} -body {
    set vcas [dict get $driver keeper vcas]
    list [format %.0f [dict get $vcas lower_ohm]] [format %.0f [dict get $vcas upper_ohm]] [format %.1f [dict get $vcas lift_mv]]
} -result {136500 113500 62.0}

test size-missing {sizes without the budgets or the wake budget fail} -body {
    set copy $sizes
    dict set copy spec [dict remove [dict get $sizes spec] wake_ns]
    list [catch {::ladder::driver::size [dict remove $sizes budgets]} one] $one \
        [catch {::ladder::driver::size $copy} two] $two
} -result {1 {driver: the sizes hold no budgets slow_hot current_ma} 1 {driver: the sizes hold no spec wake_ns}}

test devices-no-driver {the devices of sizes without a driver fail} -body {
    ::ladder::driver::devices [dict remove $sizes driver]
} -returnCodes error -result {driver: the sizes hold no driver}

test sizes-committed {the driver in the sizes is the one the driver step sizes from them} -body {
    expr {[dict get $sizes driver] eq $driver}
} -result 1

# Netlist of the schematic against the tool

# Devices of a subcircuit in a netlist as sorted lines of name, nets and sizes
proc subcircuit_lines {text cell} {
    set inside 0
    set found {}
    foreach line [split $text "\n"] {
        if {[string match ".subckt $cell *" $line]} {
            set inside 1
            continue
        }
        if {$line eq ".ends"} {
            set inside 0
        }
        if {$inside && [regexp {^X} $line]} {
            lappend found [regsub { m=1( |$)} $line {\1}]
        }
    }
    return [lsort $found]
}

test netlist-matches-tool {xschem's netlist of the written schematic holds the tool's devices, nets and sizes} -body {
    set file [open [file join $root netlist enable_driver.spice]]
    set committed {}
    foreach line [subcircuit_lines [read $file] enable_driver] {
        # xschem writes the lengths of rppd and cap_cmim in metres
        lappend committed [regsub -all {=([0-9.]+)e-6} $line {=\1u}]
    }
    close $file
    set committed [lsort $committed]
    set tool [subcircuit_lines [::ladder::driver::spice $sizes] enable_driver]
    expr {[llength $tool] > 50 && $committed eq $tool ? "ok" : "committed:\n[join $committed \n]\ntool:\n[join $tool \n]"}
} -result ok

test amplifier-ties-gone {the amplifier drives EN through the driver, and RD, the choke and the bypass sit on the switched VDL} -body {
    set file [open [file join $root netlist dist_amp.spice]]
    set text [read $file]
    close $file
    list [regexp -line {^xdrv EN VDD VDDL vdl hold vgb vcas VSS enable_driver$} $text] \
        [regexp -line {^xbias VDD vdl hold vgb vcas din VSS bias$} $text] \
        [regexp -line {^XRD din vdl } $text] [regexp -line {^XLCH din vdl } $text] \
        [llength [regexp -all -line -inline {^XCDL\d+ vdl VSS } $text]] [regexp -line {VDDL VSS cap_cmim} $text]
} -result {1 1 1 1 6 0}

# Simulations of the driver in ngspice

# Run a deck of this suite with the committed cells at a corner or crossing,
# and return its log
proc run_deck {name text corner} {
    global root
    set views [file join [temporaryDirectory] views_$name]
    file delete -force $views
    file mkdir [file join $views benches] [file join $views netlist] [file join $views models]
    foreach cell {gain_cell bias enable_driver dist_amp} {
        file copy [file join $root netlist $cell.spice] [file join $views netlist]
    }
    file copy [file join $root models dist_amp_k.spice] [file join $views models]
    set file [open [file join $views benches $name.sp] w]
    puts $file $text
    close $file
    return [::ladder::bench::run $root $name.sp $corner [file join [temporaryDirectory] run_$name] -views $views]
}

# Figures a log prints as name = number
proc figures {log} {
    set found [dict create]
    foreach {all name value} [regexp -all -line -inline {^(\w+)\s+=\s+(\S+)(?:\s+at=.*)?$} $log] {
        dict set found $name $value
    }
    return $found
}

# Check the kit's figures that the header and buffer are sized from
set figures_deck {Header and buffer figures of the kit
* The header's on-resistance times width at ss, 85 C, 1.8 V of gate drive
* and 50 mV across, the hv NMOS current per um at 1.8 V of gate and drain,
* and the hv PMOS gate capacitance per um when on at 2 V, each measured
* on its own device.
vs1 s1 0 dc 0
vd1 d1 0 dc -0.05
vg1 g1 0 dc -1.8
xp1 d1 g1 s1 s1 sg13_hv_pmos w=100u l=0.45u ng=10
vd2 d2 0 dc 1.8
vg2 g2 0 dc 1.8
xn2 d2 g2 0 0 sg13_hv_nmos w=10u l=0.45u ng=1
vs3 s3 0 dc 0
vd3 d3 0 dc 0
vg3 g3 0 dc -2.0 ac 1
xp3 d3 g3 s3 s3 sg13_hv_pmos w=100u l=0.45u ng=10
.control
set num_threads=1
op
let ron = 0.05 / abs(i(vd1)) * 100
let inn = abs(i(vd2)) / 10
echo ron_ohm_um = $&ron
echo nmos_a_per_um = $&inn
ac lin 1 1e8 1e8
let cgg = abs(imag(i(vg3))) / (2 * 3.141592653589793 * 1e8) / 100
echo cgg_f_per_um = $&cgg
.endc
.end}

test kit-figures-slow-hot {ngspice at slow_hot gives the header's 11817 ohm um and the buffer's 130 uA/um within 3%} -body {
    set found [figures [run_deck kit_figures $figures_deck slow_hot]]
    list [near [dict get $found ron_ohm_um] $::ladder::driver::header_ron_um 0.03] \
        [near [dict get $found nmos_a_per_um] $::ladder::driver::nmos_current 0.03]
} -result {ok ok}

test kit-figures-gate {ngspice at tt gives the header gate's 2.2 fF/um within 10%} -body {
    set found [figures [run_deck kit_figures_tt $figures_deck tt]]
    near [dict get $found cgg_f_per_um] $::ladder::driver::header_cgg 0.10
} -result ok

# The keepers against the running bias, at the three corners
set keeper_deck {Keepers against the running bias
* The amplifier enabled, with the keepers' own nodes read beside the
* bias cell's VGB and the supply.
vdd vdd 0 dc {vdd}
vddl vddl 0 dc {vdrain}
ven en 0 dc {vdd}
vin in 0 dc 0
vout out 0 dc 0
xdut in out en vdd vddl 0 dist_amp
.include $ROOT/models/dist_amp_k.spice
.control
set num_threads=1
op
let error = (v(xdut.xdrv.kg) - v(xdut.vgb)) * 1e3
let share = v(xdut.xdrv.vk) / v(vddl)
let level = v(xdut.xdrv.vk)
echo keeper_error_mv = $&error
echo vcas_keeper_v = $&level
echo vcas_share = $&share
.endc
.end}

foreach corner {tt slow_hot fast_cold} {
    test keeper-$corner "at $corner the VGB keeper lies within 20 mV of the running VGB, and the VCAS keeper under 1.30 V at 0.55 to 0.61 of VDDL" -body {
        set found [figures [run_deck keeper_$corner $keeper_deck $corner]]
        list [expr {abs([dict get $found keeper_error_mv]) < 20.0}] \
            [expr {[dict get $found vcas_share] > 0.55 && [dict get $found vcas_share] < 0.61}] \
            [expr {[dict get $found vcas_keeper_v] < 1.30}]
    } -result {1 1 1}
}

# The level shifter comes up off when VDDL rises with EN low
set power_up_deck {Driver power-up with EN low
* VDD is up and EN low from the start while VDDL ramps from 0 V over
* 100 ns; the header's gate and HOLD must follow VDDL, VDL stay down and
* VDD feed no junction into VDDL's wells.
vdd vdd 0 dc {vdd}
vddl vddl 0 pwl(0 0 100n {vdrain})
ven en 0 dc 0
xdrv en vdd vddl vdl hold vgb vcas 0 enable_driver
cdl vdl 0 44p
rdl vdl 0 110
cgb vgb 0 31.8p
ccas vcas 0 5.4p
.control
set num_threads=1
tran 0.2n 400n
meas tran gate_end find v(xdrv.hg) at=400n
meas tran hold_end find v(hold) at=400n
meas tran supply_end find v(vddl) at=400n
meas tran vdl_max_v max v(vdl)
let feed = abs(i(vdd))
meas tran vdd_current_max_a max feed
let gate = gate_end / supply_end
let share = hold_end / supply_end
echo gate_share = $&gate
echo hold_share = $&share
.endc
.end}

foreach corner {tt slow_cold_high} {
    test power-up-$corner "at $corner the level shifter comes up with the header off and HOLD high as VDDL rises with EN low" -body {
        set found [figures [run_deck power_up_$corner $power_up_deck $corner]]
        list [expr {[dict get $found gate_share] > 0.98}] [expr {[dict get $found hold_share] > 0.98}] \
            [expr {[dict get $found vdl_max_v] < 0.1}] [expr {abs([dict get $found vdd_current_max_a]) < 100e-6}]
    } -result {1 1 1 1}
}

test wake-deck {the wake bench rises EN from a settled sleep and after sleeps of 5 ns, 50 ns and 1 us, each window 60 ns} -body {
    set file [open [file join $root benches wake.sp]]
    set text [read $file]
    close $file
    regsub -all {\n\+} $text { } text
    set rises [regexp -all -inline {(\d+(?:\.\d+)?)n 0 (\d+(?:\.\d+)?)n \{vdd\}} $text]
    set edges {}
    foreach {all low high} $rises {
        lappend edges $low
    }
    list $edges [regexp -line {^VEN en 0 dc \{vdd\} pwl\(0 0 } $text] [regexp -line {^sp lin 1 5e\+09 5e\+09$} $text] \
        [regexp -line {^tran 5p 1297n 0 25p$} $text] [regexp -line {^wrdata wake.txt v\(out\) v\(tone\) v\(en\)$} $text]
} -result {{2 67 177 1237} 1 1 1 1}

test wake-tone-hand {the tone is -30 dBm available at 50 ohm: 10 mV incident, 20 mV open-circuit} -body {
    expr {abs(sqrt(2 * 50 * 1e-3 * 10 ** (-30 / 10.0)) * 2 - $::ladder::testbench::tone_peak) < 1e-6}
} -result 1

test power-deck {the power bench measures the supply current again with EN low} -body {
    set file [open [file join $root benches power.sp]]
    set text [read $file]
    close $file
    list [regexp -line {^alter ven dc = 0$} $text] [regexp -line {^echo pd_current_ua = \$&pd$} $text]
} -result {1 1}

test records-usage {the wake records refuse a corner that the benches do not have} -body {
    list [catch {exec tclsh [file join $root benches wake_records.tcl] nokit [file join [temporaryDirectory] nokit.txt]} message options] \
        [lindex [dict get $options -errorcode] end]
} -result {1 2}

# The voltage check on the wake bench's greatest voltages at slow_cold_high
test voltages-slow-cold-high {at slow_cold_high (ss, -40 C, VDD 1.08 V, VDDL 2.2 V) the wake bench's greatest voltages hold to the ratings} -body {
    set records [file join [temporaryDirectory] wake_slow_cold_high.txt]
    exec tclsh [file join $root benches wake_records.tcl] slow_cold_high $records
    set result [::ladder::check::judge_voltages [::ladder::check::read_records $records]]
    if {[lindex $result 0] ne "PASS"} {
        return [lindex $result 1]
    }
    lindex $result 0
} -result PASS

finish
