# Tests of the bias law and its pairings

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::bias
package require ladder::check

set tables [file join $root tables]
set sizes [::ladder::check::read_sizes [file join $root build size dist_amp.tcl]]

# Pairing of the tests
proc pairing {temperature corner process supply} {
    dict create temperature $temperature corner $corner process $process supply $supply
}

# Law by hand

foreach {temperature corner ratio} {85 wcs 1.11009 -40 bcs 0.89367 85 bcs 0.91055 -40 wcs 1.08911} {
    test law-$corner-$temperature "the law at $temperature C and $corner rppd against a hand calculation" -body {
        # Half PTAT, 4 mA at 27 C: 4 mA (0.5 T / 300.15 K + 0.5) / (R / R typical at 27 C)
        set hand [expr {4e-3 * (0.5 * ($temperature + 273.15) / 300.15 + 0.5) / $ratio}]
        near [::ladder::bias::law 0.5 4e-3 [pairing $temperature $corner tt 2.0]] $hand 1e-12
    } -result ok
}

test law-flat {a flat law follows the resistor alone} -body {
    near [::ladder::bias::law 0.0 4e-3 [pairing 85 typ tt 2.0]] [expr {4e-3 / 1.01032}] 1e-12
} -result ok

test law-unknown-corner {a resistor corner without a value fails} -body {
    ::ladder::bias::law 0.5 4e-3 [pairing 27 nokit tt 2.0]
} -returnCodes error -result {bias: no rppd value for the corner nokit at 27 C}

# rppd by a second simulation

# Resistance of a 2 um by 20 um rppd at a cornerRES section and temperature
proc rppd {section temperature} {
    set folder [file join [temporaryDirectory] rppd_$section$temperature]
    file mkdir $folder
    set file [open [file join $folder deck.sp] w]
    puts $file "rppd at $section and $temperature C
.lib cornerRES.lib $section
.temp $temperature
v1 a 0 dc 1
x1 a 0 0 rppd w=2u l=20u
.control
set num_threads=1
op
let r = 1 / (-i(v1))
echo \"r \$&r\"
.endc
.end"
    close $file
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set log [exec sh -c "cd '$folder' && PDK=ihp-sg13g2 ngspice -b deck.sp 2>&1"]
    if {![regexp -line {^r (\S+)$} $log -> value]} {
        error "no resistance in:\n$log"
    }
    return $value
}

test rppd-wcs-hot {the law's rppd at wcs and 85 C against an operating point} -body {
    near [expr {[rppd res_wcs 85] / [rppd res_typ 27]}] [dict get $::ladder::size::rppd_ratio wcs 85] 0.002
} -result ok

# Marks just past each edge

set typical [pairing 27 typ tt 2.0]

# Marks of the typical pairing at a current
proc marks {current} {
    global sizes tables typical
    dict get [lindex [::ladder::bias::rows $sizes $tables 0.0 $current [list $typical]] 0] marks
}

# The bias cell takes 1.083 mA from 2.0 V and 0.488 mA from 1.2 V, 2.7516 mW
foreach {name power marked} {power-inside 37.99 {} power-edge 38.01 OVER power-row 40.01 OVER} {
    test mark-$name "a power of $power mW is marked '$marked'" -body {
        marks [expr {($power - 2.7516) * 1e-3 / (4 * 2.0)}]
    } -result $marked
}

# Bias cell in the window and the figures

test window-hot-hand {the greatest current at ss, bcs, 85 C and 2.2 V leaves the bias cell its share} -body {
    # (38 mW - 358.15 / 300.15 / 0.91055 x 1.1 (1.083 mA 2.0 V + 0.488 mA 1.2 V)) / (4 x 2.2 V)
    set bias [expr {358.15 / 300.15 / 0.91055 * 1.1 * (1.083e-3 * 2.0 + 0.488e-3 * 1.2)}]
    set hand [expr {(38e-3 - $bias) / (4 * 2.2)}]
    list [format %.3f [expr {$bias * 1e3}]] \
        [near [lindex [::ladder::bias::window $sizes $tables [pairing 85 bcs ss 2.2]] 1] $hand 1e-9]
} -result {3.966 ok}

test window-vdd-share {VDD takes VDL's share, so at 1.8 V the bias cell draws 0.9 of its 2.7516 mW} -body {
    set greatest [lindex [::ladder::bias::window $sizes $tables [pairing 27 typ tt 1.8]] 1]
    near $greatest [expr {(38e-3 - 0.9 * 2.7516e-3) / (4 * 1.8)}] 1e-9
} -result ok

test window-figures-agree {the figures' power at the window's greatest current is the row less its margin} -body {
    set found {}
    foreach pairing [list [pairing 85 bcs ss 2.2] [pairing -40 wcs ff 1.8]] {
        set greatest [lindex [::ladder::bias::window $sizes $tables $pairing] 1]
        lappend found [near [lindex [::ladder::bias::figures $sizes $tables $pairing $greatest] 1] 38.0 1e-12]
    }
    set found
} -result {ok ok}

test window-unknown-corner {a pairing whose rppd corner has no value fails in the window} -body {
    ::ladder::bias::window $sizes $tables [pairing 27 nokit tt 2.0]
} -returnCodes error -result {size: no rppd value for the corner nokit at 27 C}

test mark-gain {a gain just under the 0.5 dB margin is marked, just over it is not} -body {
    set least [lindex [::ladder::bias::window $sizes $tables $typical] 0]
    list [marks [expr {0.999 * $least}]] [marks [expr {1.001 * $least}]]
} -result {UNDER {}}

test mark-gain-row {a gain under 8 dB is marked} -body {
    set current 3.0e-3
    lassign [::ladder::bias::figures $sizes $tables $typical $current] gain
    list [expr {$gain < 8}] [marks $current]
} -result {1 UNDER}

# Worst pairing in either order

test worst-order {the least gain and the greatest power are found in either order} -body {
    set cold [pairing -40 bcs ff 2.2]
    set hot [pairing 85 wcs ss 1.8]
    set forward [::ladder::bias::rows $sizes $tables 0.5 4.2e-3 [list $cold $hot]]
    set backward [::ladder::bias::rows $sizes $tables 0.5 4.2e-3 [list $hot $cold]]
    set found {}
    foreach rows [list $forward $backward] {
        lappend found [::ladder::bias::label [dict get [::ladder::bias::worst $rows gain_db] pairing]] \
            [::ladder::bias::label [dict get [::ladder::bias::worst $rows power_mw] pairing]]
    }
    set found
} -result {{ss wcs 85 C 1.8 V} {ff bcs -40 C 2.2 V} {ss wcs 85 C 1.8 V} {ff bcs -40 C 2.2 V}}

# Fit

test fit-held {every required case of the wanted law is unmarked, and so is every corner as built} -body {
    set marked {}
    foreach row [dict get $sizes bias rows] {
        set name [dict get $row name]
        if {$name in [::ladder::bias::required] && [llength [dict get $row marks]] > 0} {
            lappend marked $name
        }
        if {$name in [dict keys $::ladder::size::corners] && [llength [dict get $row built_marks]] > 0} {
            lappend marked "$name as built"
        }
    }
    set marked
} -result {}

test fit-count {the sizes report how many of the 81 pairings the wanted law fits} -body {
    set wanted [dict get $sizes bias wanted]
    set unmarked 0
    set pairings 0
    foreach row [dict get $sizes bias rows] {
        if {[dict get $row name] in [dict keys $::ladder::size::crossings] && [dict get $row name] ni $::ladder::size::required_crossings} {
            continue
        }
        incr pairings
        incr unmarked [expr {[dict get $row marks] eq ""}]
    }
    list [dict get $wanted pairings] $pairings [expr {$unmarked == [dict get $wanted count]}]
} -result {81 81 1}

test fit-missing-table {a missing table stops the fit} -body {
    ::ladder::bias::fit $sizes [file join $root tests cases]
} -returnCodes error -match glob -result {*mos_*_-40C.csv is missing}

finish
