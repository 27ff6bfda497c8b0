# Tests of the bias law's windows from the prediction and the bias DC records

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::bias
package require ladder::biasrecords
package require ladder::predict
package require ladder::check

set tables [file join $root tables]
set sizes [::ladder::check::read_sizes [file join $root build size dist_amp.tcl]]
set records [::ladder::bias::read_records [file join $root tables bias bias_dc.csv]]

# Write a records file from the committed one, with a line changed
proc records_with {name from to} {
    global root
    set file [open [file join $root tables bias bias_dc.csv]]
    set text [read $file]
    close $file
    set path [file join [temporaryDirectory] $name.csv]
    set file [open $path w]
    puts -nonewline $file [string map [list $from $to] $text]
    close $file
    return $path
}

# Records

test records-read {the committed records hold every pairing and crossing of the sizes} -body {
    set found 0
    foreach pairing [::ladder::bias::cases $sizes] {
        ::ladder::bias::record $records $sizes $pairing
        incr found
    }
    list $found [llength $records]
} -result {83 83}

test records-missing {a missing records file fails} -body {
    ::ladder::bias::read_records [file join [temporaryDirectory] nothing.csv]
} -returnCodes error -match glob -result {bias: no bias DC records at *nothing.csv}

test records-garbled-number {a garbled current fails} -body {
    set file [open [file join $root tables bias bias_dc.csv]]
    set line [lsearch -inline [split [read $file] \n] tt,*]
    close $file
    ::ladder::bias::read_records [records_with garbled $line [join [lreplace [split $line ,] 9 9 1.1x9] ,]]
} -returnCodes error -match glob -result {bias: *garbled.csv:*: cannot read idl_ma 1.1x9}

test records-garbled-header {a header with a column left out fails} -body {
    ::ladder::bias::read_records [records_with header ",idd_ma," ","]
} -returnCodes error -match glob -result {bias: *header.csv:3: the header is not case,process,*}

test records-unknown-process {a process outside ss, tt and ff fails} -body {
    ::ladder::bias::read_records [records_with nokit "tt,typ,27," "nokit,typ,27,"]
} -returnCodes error -match glob -result {bias: *nokit.csv:*: no process nokit with passives typ}

test records-case-missing {a case that the records lack fails} -body {
    ::ladder::bias::record $records $sizes [dict create temperature 50 corner typ process tt supply 2.0 vdd 1.2]
} -returnCodes error -result {bias: the bias DC records hold no case tt typ 50 C 2.0 V 1.20 V with VDD 1.20 V}

# Records against rebuilt ones

# Records with one field of the tt case scaled
proc scaled {field factor} {
    global records
    set found {}
    foreach row $records {
        if {[dict get $row case] eq "tt"} {
            dict set row $field [expr {[dict get $row $field] * $factor}]
        }
        lappend found $row
    }
    return $found
}

foreach {field tolerance} {cells_ma 0.005 idl_ma 0.02 idd_ma 0.02} {
    test compare-$field-inside "$field within its tolerance agrees" -body {
        ::ladder::biasrecords::compare $records [scaled $field [expr {1 + 0.9 * $tolerance}]]
    } -result {}

    test compare-$field-past "$field just past its tolerance either way disagrees" -body {
        list [llength [::ladder::biasrecords::compare $records [scaled $field [expr {1 + 1.1 * $tolerance}]]]] \
            [llength [::ladder::biasrecords::compare [scaled $field [expr {1 + 1.1 * $tolerance}]] $records]] \
            [llength [::ladder::biasrecords::compare $records [scaled $field [expr {1 - 1.1 * $tolerance}]]]]
    } -result {1 1 1}
}

test compare-case-lost {a committed case that is not rebuilt, and the reverse, disagree} -body {
    list [::ladder::biasrecords::compare $records [lrange $records 1 end]] \
        [::ladder::biasrecords::compare [lrange $records 1 end] $records]
} -match glob -result {{{the case ss bcs -40 1.080 1.800 is committed but not rebuilt}} {{the case ss bcs -40 1.080 1.800 is rebuilt but not committed}}}

# Windows

test window-power-edge {the power window's top at fast_cold leaves three spreads of the cells' power under the row, by hand} -body {
    set pairing [::ladder::bias::case_pairing $sizes fast_cold]
    set row [::ladder::bias::record $records $sizes $pairing]
    set gains [dict create [list ff bcs -40] [dict create least 3e-3]]
    lassign [::ladder::bias::case_window $sizes $gains $row $pairing] least greatest

    # 40 mW less the reserve and the bias cell, over four cells at VDDL
    # with 3 x 3.50% of their own power in hand
    set hand [expr {(40.0 - 0.1 - [dict get $row idl_ma] * 2.2 - [dict get $row idd_ma] * 1.32) / (4 * 2.2 * 1.105) * 1e-3}]
    list [near $greatest $hand 1e-9] [::ladder::bias::over $sizes $row [expr {$greatest * 0.999}]] \
        [::ladder::bias::over $sizes $row [expr {$greatest * 1.001}]] $least
} -result {ok 0 1 3e-3}

test window-margin-greater {the margin is 2 mW under about 19 mW of cells' power and three spreads above it} -body {
    set row [dict create vdrain_v 2.0]
    # 2 mW over 3 x 3.50% is 19.05 mW of cells, 2.381 mA a cell at 2 V
    list [::ladder::bias::margin_mw $sizes $row 2.0e-3] [format %.4f [::ladder::bias::margin_mw $sizes $row 4.0e-3]] \
        [format %.4f [::ladder::bias::margin_mw $sizes $row 2.39e-3]] [::ladder::bias::margin_mw $sizes $row 2.37e-3]
} -result {2.0 3.3600 2.0076 2.0}

test window-power-fixed {where the cells draw little, the fixed 2 mW sets the window's top, by hand} -body {
    set row [dict create vdrain_v 2.0 vdd_v 1.2 idl_ma 0.0 idd_ma 0.0]
    set copy $sizes
    dict set copy spec power_mw 20.0
    set gains [dict create [list tt typ 27] [dict create least 1e-3]]
    lassign [::ladder::bias::case_window $copy $gains $row [dict create process tt corner typ temperature 27]] least greatest
    # (20 - 0.1 - 2) mW over four cells at 2 V is 2.2375 mA, whose cells draw 17.9 mW
    near $greatest 2.2375e-3 1e-9
} -result ok

test window-gain-edge {the gain window's bottom gives 8.5 dB of predicted S21 at slow_hot, and just under it less} -body {
    set model [::ladder::predict::gain_model $sizes $tables [dict get $::ladder::size::corners slow_hot]]
    set least [::ladder::predict::least_current $model 8.5 4e-3]
    list [near [::ladder::predict::mid_band_db $model $least] 8.5 1e-4] \
        [expr {[::ladder::predict::mid_band_db $model [expr {$least * 0.995}]] < 8.5}] \
        [expr {[::ladder::predict::mid_band_db $model [expr {$least * 1.005}]] > 8.5}]
} -result {ok 1 1}

test window-gain-guess {the gain window's search finds the same current from a guess far on either side} -body {
    set model [::ladder::predict::gain_model $sizes $tables [dict get $::ladder::size::corners slow_hot]]
    set low [::ladder::predict::least_current $model 8.5 1.5e-3]
    set high [::ladder::predict::least_current $model 8.5 9e-3]
    near $low $high 1e-3
} -result ok

test window-gain-unreachable {a gain that no current reaches fails} -body {
    set model [::ladder::predict::gain_model $sizes $tables [dict get $::ladder::size::corners slow_hot]]
    ::ladder::predict::least_current $model 40.0 4e-3
} -returnCodes error -match regexp -result {^(predict: no cell current from .* gives a mid-band S21 of 40\.00 dB|tables: density .* is outside the table .*)$}

# Law of a cold and a hot pairing with their windows, the pairings listed in either order
proc two {cold_window hot_window {order forward}} {
    set cold [dict create temperature -40 corner typ process tt supply 2.0]
    set hot [dict create temperature 85 corner typ process tt supply 2.0]
    set all [list $cold $hot]
    set windows [list $cold_window $hot_window]
    if {$order ne "forward"} {
        set all [lreverse $all]
        set windows [lreverse $windows]
    }
    set law [::ladder::bias::choose $all $windows {1.0 1.0} $all $all 4]
    if {$law eq ""} {
        return none
    }
    format "%.2f %.6f" [dict get $law ptat] [dict get $law scale]
}

test choose-orders {unequal windows give the same law whichever pairing comes first} -body {
    set found {}
    foreach windows {{{3.0e-3 3.6e-3} {4.0e-3 4.4e-3}} {{3.0e-3 3.2e-3} {4.0e-3 4.8e-3}}} {
        lappend found [expr {[two {*}$windows forward] eq [two {*}$windows backward]}] [two {*}$windows]
    }
    set found
} -result {1 {0.50 0.003851} 1 {1.00 0.003947}}

test choose-ptat-first {PTAT alone is taken where it holds every required pairing} -body {
    # PTAT alone puts the hot current 1.536 times the cold one at the same
    # scale, which both windows allow, while a half share fits them wider
    two {3.0e-3 3.3e-3} {4.6e-3 5.4e-3}
} -match glob -result {1.00 *}

test choose-none {windows that no share can hold give no law} -body {
    two {4.0e-3 4.1e-3} {3.0e-3 3.1e-3}
} -result none

# Budgets against the benches

test predict-bench-slow-hot {the sizing's predicted S21 at slow_hot lies within 0.3 dB of the S-parameter bench} -body {
    package require ladder::bench
    set predicted [dict get $sizes budgets slow_hot predicted_db]
    set folder [file join [temporaryDirectory] sparam_slow_hot]
    ::ladder::bench::run $root sparam.sp slow_hot $folder
    set bench [lindex [lindex [lsearch -inline -index 0 [lmap line [::ladder::sparam::post $folder] {split $line =}] "s21_mid_db "] 1] 0]
    puts [format "windows.test: S21 at slow_hot, bench %.3f dB, sizing %.3f dB" $bench $predicted]
    if {abs($bench - $predicted) <= 0.3} {
        return ok
    }
    format "bench %.3f dB against %.3f dB predicted" $bench $predicted
} -result ok

test records-cells-bench {the records' cell current at tt equals four times cell 1's within 1%} -body {
    set row [::ladder::bias::record $records $sizes [::ladder::bias::case_pairing $sizes tt]]
    near [dict get $row cells_ma] [expr {4 * [dict get $row icell_ma]}] 0.01
} -result ok

file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] *.csv sparam_slow_hot]
finish
