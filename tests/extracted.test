# Tests of the readings of the study of the amplifier on its cells' extractions

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::spec
source [file join $root study extracted run.tcl]

set work [makeDirectory extracted_runs]

# Write lines to a file
proc write_file {path lines} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts $file [join $lines "\n"]
    close $file
    return $path
}

# Write a bias.txt of the wake bench, each node given as a list of
# {time value} corners between which it moves linearly, sampled every 0.1 ns
# up to 400 ns
proc write_bias {folder hold vcas {vgb {{0 0.6} {400e-9 0.6}}}} {
    set lines [list "time v(xdut.hold) v(xdut.vcas) v(xdut.vgb) v(xdut.vdl)"]
    for {set step 0} {$step <= 4000} {incr step} {
        set t [expr {$step * 1e-10}]
        lappend lines [format "%.6e %.6e %.6e %.6e %.6e" $t [piecewise $hold $t] [piecewise $vcas $t] [piecewise $vgb $t] 0.0]
    }
    write_file [file join $folder bias.txt] $lines
}

# Value at time t of a curve given as corners {time value}
proc piecewise {corners t} {
    set previous [lindex $corners 0]
    foreach corner $corners {
        lassign $previous t0 v0
        lassign $corner t1 v1
        if {$t <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set previous $corner
    }
    return [lindex $corners end 1]
}

# HOLD that rises from 0 V through 0.9 V (half of 1.8 V) a given time after
# each fall of EN, at 127.1 ns and 237.1 ns, and on to 1.8 V 1 ns later; at
# the rise of EN at 177.1 ns it falls to 0 V within 1 ns
proc hold_after {delay_ns} {
    set d [expr {$delay_ns * 1e-9}]
    set first [list {0 0} {127.1e-9 0} [list [expr {127.1e-9 + $d}] 0.9] [list [expr {128.1e-9 + $d}] 1.8]]
    set curve {}
    foreach corner $first {
        if {[lindex $corner 0] < 177.1e-9} {
            lappend curve $corner
        }
    }
    lappend curve [list 177.1e-9 [piecewise $first 177.1e-9]] {178.1e-9 0} {237.1e-9 0} \
        [list [expr {237.1e-9 + $d}] 0.9] [list [expr {238.1e-9 + $d}] 1.8] {400e-9 1.8}
    return $curve
}

# A flat VCAS with one dip of a given depth at a given time
proc vcas_dip {t_ns level} {
    set t [expr {$t_ns * 1e-9}]
    list {0 1.0} [list [expr {$t - 2e-9}] 1.0] [list $t $level] [list [expr {$t + 2e-9}] 1.0] {400e-9 1.0}
}

test sleep-hold-within {HOLD that crosses half VDDL 49.9 ns after EN falls counts as within the sleep} -body {
    set folder [file join $work within]
    write_bias $folder [hold_after 49.9] [vcas_dip 150 0.8]
    set figures [::extracted::sleep_figures $folder 1.8]
    list [dict get $figures hold_in_sleep50] [dict get $figures hold_rise_ns] [dict get $figures vcas_sleep50_min_v]
} -result {1 49.9 0.800}

test sleep-hold-past {HOLD that would cross half VDDL 50.1 ns after EN falls does not cross within the sleep} -body {
    set folder [file join $work past]
    write_bias $folder [hold_after 50.1] [vcas_dip 150 0.8]
    set figures [::extracted::sleep_figures $folder 1.8]
    list [dict get $figures hold_in_sleep50] [dict get $figures hold_rise_ns]
} -result {0 50.1}

test sleep-hold-level {the level is half the VDDL given, so HOLD at 1.0 V has not crossed half of 2.2 V} -body {
    set folder [file join $work level]
    write_bias $folder {{0 0} {127.1e-9 0} {140e-9 1.0} {177.1e-9 1.0} {178.1e-9 0} {237.1e-9 0} {250e-9 1.0} {400e-9 1.0}} \
        [vcas_dip 150 0.8]
    ::extracted::sleep_figures $folder 2.2
} -returnCodes error -match glob -result {*never rises through 1.1*}

test sleep-vcas-least-early {of two dips in the sleep the deeper counts, here the first} -body {
    set folder [file join $work early]
    write_bias $folder [hold_after 30] {{0 1.0} {138e-9 1.0} {140e-9 0.70} {142e-9 1.0} {158e-9 1.0} {160e-9 0.75} {162e-9 1.0} {400e-9 1.0}}
    dict get [::extracted::sleep_figures $folder 1.8] vcas_sleep50_min_v
} -result 0.700

test sleep-vcas-least-late {of two dips in the sleep the deeper counts, here the second} -body {
    set folder [file join $work late]
    write_bias $folder [hold_after 30] {{0 1.0} {138e-9 1.0} {140e-9 0.75} {142e-9 1.0} {158e-9 1.0} {160e-9 0.70} {162e-9 1.0} {400e-9 1.0}}
    dict get [::extracted::sleep_figures $folder 1.8] vcas_sleep50_min_v
} -result 0.700

test sleep-vcas-outside {a dip before EN falls is not in the sleep} -body {
    set folder [file join $work outside]
    write_bias $folder [hold_after 30] {{0 1.0} {100e-9 1.0} {110e-9 0.5} {120e-9 1.0} {140e-9 1.0} {150e-9 0.9} {160e-9 1.0} {400e-9 1.0}}
    dict get [::extracted::sleep_figures $folder 1.8] vcas_sleep50_min_v
} -result 0.900

test sleep-missing {a run without bias.txt fails} -body {
    ::extracted::sleep_figures [file join $work none] 1.8
} -returnCodes error -match glob -result {*bias.txt*}

test sleep-garbled {a bias.txt with a word in place of a number fails} -body {
    set folder [file join $work garbled]
    write_bias $folder [hold_after 30] [vcas_dip 150 0.8]
    set file [open [file join $folder bias.txt] a]
    puts $file "4.0001e-07 1.8 one 0.6 0"
    close $file
    ::extracted::sleep_figures $folder 1.8
} -returnCodes error -match glob -result {*bias.txt*}

test vgb-levels {VGB just before EN rises and at the end of the run} -body {
    set folder [file join $work vgb]
    write_bias $folder [hold_after 30] [vcas_dip 150 0.8] {{0 0.59} {1.9e-9 0.59} {100e-9 0.63} {400e-9 0.64}}
    ::extracted::vgb_levels $folder
} -result {vgb_sleep_v 0.5900 vgb_awake_v 0.6400}

# Write a high.txt of the S-parameter bench with S21 of the given sizes in
# dB at 1 GHz to 12 GHz in steps of 1 GHz
proc write_high {folder sizes} {
    set lines [list "frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2"]
    set frequency 1e9
    foreach size $sizes {
        set s21 [expr {10 ** ($size / 20.0)}]
        lappend lines [format "%g 0.1 0 %g 0 0.001 0 0.1 0" $frequency $s21]
        set frequency [expr {$frequency + 1e9}]
    }
    write_file [file join $folder high.txt] $lines
}

test least-s21-low {the least S21 in the band, lower at 3 GHz than at 8 GHz} -body {
    set folder [file join $work s21_low]
    write_high $folder {10 10 8.5 10 10 10 10 9.0 10 10 10 10}
    ::extracted::least_s21_ghz $folder
} -result 3.00

test least-s21-high {the least S21 in the band, lower at 8 GHz than at 3 GHz} -body {
    set folder [file join $work s21_high]
    write_high $folder {10 10 9.0 10 10 10 10 8.5 10 10 10 10}
    ::extracted::least_s21_ghz $folder
} -result 8.00

test least-s21-band {S21 above 10 GHz is outside the band, however low} -body {
    set folder [file join $work s21_band]
    write_high $folder {10 10 9.0 10 10 10 10 10 10 10 3 3}
    ::extracted::least_s21_ghz $folder
} -result 3.00

test least-s21-none {a file with no row from 1 GHz to 10 GHz fails} -body {
    set folder [file join $work s21_none]
    write_file [file join $folder high.txt] [list "frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2" \
        "20e9 0.1 0 1 0 0.001 0 0.1 0" "30e9 0.1 0 1 0 0.001 0 0.1 0"]
    ::extracted::least_s21_ghz $folder
} -returnCodes error -match glob -result {*no grid point lies from 1 GHz to 10 GHz*}

test least-s21-missing {a run without high.txt fails} -body {
    ::extracted::least_s21_ghz [file join $work none]
} -returnCodes error -match glob -result {*high.txt*}

# Settings
test mismatch-settings {each corner takes the kit's mismatch sections of its MOS, passives and HBT, with its own temperature and supplies} -body {
    lmap corner {tt slow_hot fast_cold} {::extracted::mismatch_setting $corner}
} -result {{section mos_tt_mismatch temperature 27 rppd typ_mismatch hbt typ_mismatch supply 1.0}\
 {section mos_ss_mismatch temperature 85 rppd wcs_mismatch hbt wcs_mismatch supply 0.9}\
 {section mos_ff_mismatch temperature -40 rppd bcs_mismatch hbt bcs_mismatch supply 1.1}}

test mismatch-nokit-corner {a corner that the sizing does not have fails} -body {
    ::extracted::mismatch_setting nokit_corner
} -returnCodes error -match glob -result {*no corner or crossing nokit_corner*}

# Decks
test wake-deck-single {the single wake keeps the tone on, drops the probes and draws one sample} -body {
    set deck [split [::extracted::wake_deck $root 1 7] "\n"]
    list [lindex $deck 1] [lindex $deck 2] [llength [lsearch -all -regexp $deck {^(let|meas) }]] \
        [lsearch -inline -regexp $deck {^VEN }] [llength [lsearch -all -regexp $deck {^\+}]] \
        [lsearch -inline -regexp $deck {^vgate }] [lsearch -inline -regexp $deck {^tran }] \
        [lsearch -inline -regexp $deck {^wrdata bias.txt}]
} -result [list ".option seed=7" ".option rshunt=1e15" 0 "VEN en 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd})" 0 \
    "vgate gate 0 dc 1" "tran 5p 400n 0 25p" "wrdata bias.txt v(xdut.hold) v(xdut.vcas) v(xdut.vgb) v(xdut.vdl)"]

test wake-deck-bench {the bench's own sequence stays when the wake is not single} -body {
    set deck [::extracted::wake_deck $root 0 ""]
    list [regexp {pwl\(0 0 2n 0 2.1n \{vdd\} 62n} $deck] [regexp {\n\+ 0 1237n} $deck] [regexp {seed} $deck]
} -result {1 1 0}

test wake-deck-no-wrdata {a wake deck that writes no wake.txt fails} -body {
    set fake [makeDirectory fake_root]
    write_file [file join $fake benches wake.sp] [list "title" ".control" "tran 5p 10n" ".endc" ".end"]
    ::extracted::wake_deck $fake 1 ""
} -returnCodes error -match glob -result {*writes no wake.txt*}

test views-missing {a variant whose extraction is missing fails with the command to make it} -body {
    ::extracted::views $root [file join $work views_missing] [file join $work no_pex] extracted
} -returnCodes error -match glob -result {*no netlist of *signoff's pex check*}

test views-wrong-cell {a netlist that holds another subcircuit fails} -body {
    set pex [file join $work wrong_pex]
    write_file [file join $pex enable_driver.spice] [list "* not the driver" ".subckt bias A B" ".ends"]
    set ::extracted::variants [dict replace $::extracted::variants wrong \
        [list enable_driver [file join $pex enable_driver.spice]]]
    ::extracted::views $root [file join $work views_wrong] $pex wrong
} -returnCodes error -match glob -result {*holds no subcircuit enable_driver*}

finish
