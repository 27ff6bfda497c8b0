# Tests of the S-parameter curves and figures

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::sparam
namespace import ::ladder::sparam::*

set pi [expr {acos(-1.0)}]
set cases [file join $root tests cases sparam]
set work [makeDirectory sparam_runs]

# Make a complex value from dB and a phase in radians
proc polar {level {phase 0.0}} {
    set size [expr {10 ** ($level / 20.0)}]
    list [expr {$size * cos($phase)}] [expr {$size * sin($phase)}]
}

# Make a grid of frequencies in Hz
proc grid {first step count} {
    set frequencies {}
    for {set i 0} {$i < $count} {incr i} {
        lappend frequencies [expr {$first + $i * $step}]
    }
    return $frequencies
}

# Make flat curves of an amplifier with 10 dB of gain
proc flat {frequencies} {
    set curves [dict create freq $frequencies]
    foreach {name level} {s11 -20 s12 -30 s21 10 s22 -20} {
        dict set curves $name [lrepeat [llength $frequencies] [polar $level]]
    }
    return $curves
}

# Set one point of a curve in dB
proc put {curves name index level} {
    set values [dict get $curves $name]
    lset values $index [polar $level]
    dict set curves $name $values
    return $curves
}

# Index of a frequency on a grid that starts at 0.5 GHz in steps of 0.5 GHz
proc at {ghz} {
    expr {round($ghz * 2) - 1}
}

# Make curves of S21 = 0.5 exp(-j omega tau) with tau stepping at a frequency
proc delay_curves {frequencies tau step_hz tau_after} {
    global pi
    set curves [flat $frequencies]
    set values {}
    foreach frequency $frequencies {
        if {$frequency <= $step_hz} {
            set phase [expr {-2 * $pi * $frequency * $tau}]
        } else {
            set phase [expr {-2 * $pi * ($step_hz * $tau + ($frequency - $step_hz) * $tau_after)}]
        }
        lappend values [polar -6.0206 $phase]
    }
    dict set curves s21 $values
    return $curves
}

# S21 of a matched pi pad from its resistors, by the ABCD matrix
proc pad_s21 {shunt series z0} {
    set a [expr {1 + $series / $shunt}]
    set b $series
    set c [expr {2.0 / $shunt + $series / ($shunt * $shunt)}]
    expr {2.0 / ($a + $b / $z0 + $c * $z0 + $a)}
}

# dB and Rollett K

test db-half {a half is -6.02 dB} -body {
    near [db {0.5 0}] [expr {20 * log10(0.5)}] 1e-12
} -result ok

test db-real {a real number is taken as a magnitude} -body {
    near [db -0.1] -20 1e-12
} -result ok

test db-zero {a zero magnitude fails} -body {
    db {0 0}
} -returnCodes error -match glob -result {*magnitude is zero*}

test rollett-pad {K of matched pads of 6 dB and 10 dB against the closed form} -body {
    set results {}
    foreach loss {6.0206 10} {
        set s21 [polar -$loss]
        set size [expr {10 ** (-$loss / 20.0)}]
        lappend results [near [rollett {0 0} $s21 $s21 {0 0}] [expr {(1 + $size ** 4) / (2 * $size ** 2)}] 1e-12]
    }
    return $results
} -result {ok ok}

test rollett-zero {K fails when S12 S21 is zero} -body {
    rollett {0.1 0} {0 0} {3 0} {0.1 0}
} -returnCodes error -match glob -result {*S12 S21 is zero*}

# Mid-band gain

set frequencies [grid 0.5e9 0.5e9 130]

# Make a grid with points on, 1 ppm above and 1 ppm below 10 MHz and 1 GHz
set low_grid [list 5e6 [expr {10e6 * (1 - 1e-6)}] 10e6 [expr {10e6 * (1 + 1e-6)}] 0.5e9 \
    [expr {1e9 * (1 - 1e-6)}] 1e9 [expr {1e9 * (1 + 1e-6)}] 2e9 5e9 10e9 15e9 20e9 30e9 60e9]

# Index of a frequency on the low-edge grid
proc point {hz} {
    global low_grid
    set index [lsearch -exact -real $low_grid $hz]
    if {$index < 0} {
        error "$hz Hz is not on the low-edge grid"
    }
    return $index
}

test mid-dips {the least of two unequal dips is taken in either order} -body {
    set curves [put [flat $frequencies] s21 [at 0.5] 0]
    set curves [put $curves s21 [at 12] 5]
    set first [put [put $curves s21 [at 3] 8] s21 [at 7] 7]
    set second [put [put $curves s21 [at 3] 7] s21 [at 7] 8]
    list [near [s21_mid $first] 7 1e-12] [near [s21_mid $second] 7 1e-12]
} -result {ok ok}

test mid-ends {dips at 1 GHz and 10 GHz are counted} -body {
    list [near [s21_mid [put [flat $frequencies] s21 [at 1] 8]] 8 1e-12] \
        [near [s21_mid [put [flat $frequencies] s21 [at 10] 8]] 8 1e-12]
} -result {ok ok}

test mid-low-edge {a dip exactly at 1 GHz is counted} -body {
    near [s21_mid [put [flat $low_grid] s21 [point 1e9] 8]] 8 1e-12
} -result ok

test mid-low-inside {a dip 1 ppm above 1 GHz is counted} -body {
    near [s21_mid [put [flat $low_grid] s21 [point [expr {1e9 * (1 + 1e-6)}]] 8]] 8 1e-12
} -result ok

test mid-low-outside {a dip 1 ppm below 1 GHz is not counted} -body {
    near [s21_mid [put [flat $low_grid] s21 [point [expr {1e9 * (1 - 1e-6)}]] 8]] 10 1e-12
} -result ok

# Bandwidth

# Drop S21 to 0 dB from a grid point on
proc fall {curves ghz} {
    for {set i [at $ghz]} {$i < [llength [dict get $curves freq]]} {incr i} {
        set curves [put $curves s21 $i 0]
    }
    return $curves
}

test bw-before {a crossing just before 15 GHz is interpolated} -body {
    set curves [put [fall [flat $frequencies] 15.5] s21 [at 15] 6.99]
    set result [bandwidth $curves]
    list [near [dict get $result ghz] [expr {14.5 + 0.5 * 3 / 3.01}] 1e-12] [dict get $result beyond]
} -result {ok 0}

test bw-after {a crossing just after 15 GHz is interpolated} -body {
    set curves [put [fall [flat $frequencies] 15.5] s21 [at 15] 7.01]
    set curves [put $curves s21 [at 15.5] 4]
    set result [bandwidth $curves]
    list [near [dict get $result ghz] [expr {15 + 0.5 * 0.01 / 3.01}] 1e-12] [dict get $result beyond]
} -result {ok 0}

test bw-on-grid {a fall of exactly 3 dB at a grid point gives that point} -body {
    set result [bandwidth [put [fall [flat $frequencies] 15.5] s21 [at 15] 7]]
    list [near [dict get $result ghz] 15 1e-12] [dict get $result beyond]
} -result {ok 0}

test bw-never {a curve that never falls 3 dB is beyond the sweep at its last frequency} -body {
    set curves [put [flat $frequencies] s21 [at 0.5] 0]
    set curves [put $curves s21 end 7.01]
    set result [bandwidth $curves]
    list [near [dict get $result ghz] 65 1e-12] [dict get $result beyond]
} -result {ok 1}

# Reflections

test s11-edge {S11 at 20 GHz is counted and at 20.5 GHz is not} -body {
    list [near [s11_max [put [flat $frequencies] s11 [at 20] -5]] -5 1e-12] \
        [near [s11_max [put [flat $frequencies] s11 [at 20.5] -5]] -20 1e-12]
} -result {ok ok}

test s22-edge {S22 at 20 GHz is counted and at 20.5 GHz is not} -body {
    list [near [s22_max [put [flat $frequencies] s22 [at 20] -5]] -5 1e-12] \
        [near [s22_max [put [flat $frequencies] s22 [at 20.5] -5]] -20 1e-12]
} -result {ok ok}

test s11-two {the greater of two unequal S11 peaks is taken in either order} -body {
    set first [put [put [flat $frequencies] s11 [at 3] -8] s11 [at 15] -12]
    set second [put [put [flat $frequencies] s11 [at 3] -12] s11 [at 15] -8]
    list [near [s11_max $first] -8 1e-12] [near [s11_max $second] -8 1e-12]
} -result {ok ok}

test s22-two {the greater of two unequal S22 peaks is taken in either order} -body {
    set first [put [put [flat $frequencies] s22 [at 3] -8] s22 [at 15] -12]
    set second [put [put [flat $frequencies] s22 [at 3] -12] s22 [at 15] -8]
    list [near [s22_max $first] -8 1e-12] [near [s22_max $second] -8 1e-12]
} -result {ok ok}

test s11-low-edge {S11 exactly at 1 GHz is counted} -body {
    near [s11_max [put [flat $low_grid] s11 [point 1e9] -5]] -5 1e-12
} -result ok

test s11-low-inside {S11 1 ppm above 1 GHz is counted} -body {
    near [s11_max [put [flat $low_grid] s11 [point [expr {1e9 * (1 + 1e-6)}]] -5]] -5 1e-12
} -result ok

test s11-low-outside {S11 1 ppm below 1 GHz and at 0.5 GHz is not counted} -body {
    list [near [s11_max [put [flat $low_grid] s11 [point [expr {1e9 * (1 - 1e-6)}]] -5]] -20 1e-12] \
        [near [s11_max [put [flat $low_grid] s11 [point 0.5e9] -5]] -20 1e-12]
} -result {ok ok}

test s11-low-rounding {S11 a part in 1e12 below 1 GHz is taken as on the edge} -body {
    set curves [flat [lreplace $low_grid [point 1e9] [point 1e9] [expr {1e9 * (1 - 1e-12)}]]]
    near [s11_max [put $curves s11 [point 1e9] -5]] -5 1e-12
} -result ok

test s22-low-edge {S22 exactly at 1 GHz is counted} -body {
    near [s22_max [put [flat $low_grid] s22 [point 1e9] -5]] -5 1e-12
} -result ok

test s22-low-inside {S22 1 ppm above 1 GHz is counted} -body {
    near [s22_max [put [flat $low_grid] s22 [point [expr {1e9 * (1 + 1e-6)}]] -5]] -5 1e-12
} -result ok

test s22-low-outside {S22 1 ppm below 1 GHz and at 0.5 GHz is not counted} -body {
    list [near [s22_max [put [flat $low_grid] s22 [point [expr {1e9 * (1 - 1e-6)}]] -5]] -20 1e-12] \
        [near [s22_max [put [flat $low_grid] s22 [point 0.5e9] -5]] -20 1e-12]
} -result {ok ok}

# Stability

# Make curves of K = 1.24 with S11 raised at one point to give K = 0.99
# With S22 = 0 and real S12 S21 = 0.5, K = (1.25 - |S11|^2) / 1.
proc dip_curves {frequencies index} {
    set count [llength $frequencies]
    set s11 [lrepeat $count {0.1 0.0}]
    lset s11 $index [list [expr {sqrt(0.26)}] 0.0]
    dict create freq $frequencies s11 $s11 s12 [lrepeat $count {0.25 0.0}] \
        s21 [lrepeat $count {2.0 0.0}] s22 [lrepeat $count {0.0 0.0}]
}

test k-dip {K dipping to 0.99 at one grid point} -body {
    near [k_min [dip_curves $frequencies [at 30]]] 0.99 1e-12
} -result ok

test k-edge {a dip at 60 GHz is counted and at 60.5 GHz is not} -body {
    list [near [k_min [dip_curves $frequencies [at 60]]] 0.99 1e-12] \
        [near [k_min [dip_curves $frequencies [at 60.5]]] 1.24 1e-12]
} -result {ok ok}

# Make curves of K = 1.24 with K set at the given indices
# S11 is raised to sqrt(1.25 - K) at each index, as in dip_curves.
proc k_curves {frequencies args} {
    set count [llength $frequencies]
    set s11 [lrepeat $count {0.1 0.0}]
    foreach {index k} $args {
        lset s11 $index [list [expr {sqrt(1.25 - $k)}] 0.0]
    }
    dict create freq $frequencies s11 $s11 s12 [lrepeat $count {0.25 0.0}] \
        s21 [lrepeat $count {2.0 0.0}] s22 [lrepeat $count {0.0 0.0}]
}

test k-two {the lesser of two unequal dips of K is taken in either order} -body {
    list [near [k_min [k_curves $frequencies [at 5] 0.99 [at 30] 1.1]] 0.99 1e-12] \
        [near [k_min [k_curves $frequencies [at 5] 1.1 [at 30] 0.99]] 0.99 1e-12]
} -result {ok ok}

test k-where {the frequency of the lesser dip of K is given in either order} -body {
    set first [::ladder::sparam::k_min_at [k_curves $frequencies [at 5] 0.99 [at 30] 1.1]]
    set second [::ladder::sparam::k_min_at [k_curves $frequencies [at 5] 1.1 [at 30] 0.99]]
    list [lindex $first 1] [lindex $second 1]
} -result [list [lindex $frequencies [at 5]] [lindex $frequencies [at 30]]]

test k-low-edge {a dip exactly at 10 MHz is counted} -body {
    near [k_min [k_curves $low_grid [point 10e6] 0.99]] 0.99 1e-12
} -result ok

test k-low-inside {a dip 1 ppm above 10 MHz is counted} -body {
    near [k_min [k_curves $low_grid [point [expr {10e6 * (1 + 1e-6)}]] 0.99]] 0.99 1e-12
} -result ok

test k-low-outside {a dip 1 ppm below 10 MHz and at 5 MHz is not counted} -body {
    list [near [k_min [k_curves $low_grid [point [expr {10e6 * (1 - 1e-6)}]] 0.99]] 1.24 1e-12] \
        [near [k_min [k_curves $low_grid [point 5e6] 0.99]] 1.24 1e-12]
} -result {ok ok}

test k-zero {K fails with the frequency where S12 S21 is zero} -body {
    set curves [flat $frequencies]
    dict set curves s12 [lrepeat [llength $frequencies] {0.0 0.0}]
    k_min $curves
} -returnCodes error -match glob -result {*S12 S21 is zero*at 0.5 GHz}

# Group delay

set fine [grid 0.1e9 0.1e9 300]

test gd-pure {a pure delay of 200 ps has no ripple} -body {
    set curves [delay_curves $fine 200e-12 100e9 200e-12]
    set delays [dict get [group_delay $curves] delay]
    list [expr {[gd_ripple $curves] < 1e-6}] [near [lindex $delays 100] 200e-12 1e-9] [llength $delays]
} -result {1 ok 299}

test gd-step {a delay that steps from 200 ps to 210 ps at 10 GHz has 10 ps of ripple} -body {
    near [gd_ripple [delay_curves $fine 200e-12 10e9 210e-12]] 10 1e-6
} -result ok

test gd-step-down {a delay that steps from 210 ps to 200 ps at 10 GHz has 10 ps of ripple} -body {
    near [gd_ripple [delay_curves $fine 210e-12 10e9 200e-12]] 10 1e-6
} -result ok

test gd-low-edge {a delay step in the first step above 1 GHz is counted} -body {
    near [gd_ripple [delay_curves $fine 210e-12 1.1e9 200e-12]] 10 1e-6
} -result ok

test gd-low-outside {a delay step in the last step below 1 GHz is not counted} -body {
    expr {[gd_ripple [delay_curves $fine 210e-12 1e9 200e-12]] < 1e-6}
} -result 1

test gd-outside {a delay step at 25 GHz is not counted} -body {
    expr {[gd_ripple [delay_curves $fine 200e-12 25e9 210e-12]] < 1e-6}
} -result 1

test gd-few {two grid points in the delay band fail} -body {
    gd_ripple [delay_curves {0.5e9 5e9 15e9 25e9} 200e-12 100e9 200e-12]
} -returnCodes error -match glob -result {*2 grid points lie from 1 GHz to 20 GHz*}

# Curves that cannot be judged

test band-empty {a band without a grid point fails} -body {
    s21_mid [flat [grid 11e9 1e9 5]]
} -returnCodes error -match glob -result {*no grid point lies from 1 GHz to 10 GHz*}

test lengths-differ {curves of unequal length fail} -body {
    set curves [flat $frequencies]
    dict set curves s21 [lrange [dict get $curves s21] 0 end-1]
    s21_mid $curves
} -returnCodes error -match glob -result {*s21 holds 129 points and freq holds 130*}

test curves-infinite {an infinite point in S21 fails} -body {
    set curves [flat $frequencies]
    dict set curves s21 [lreplace [dict get $curves s21] [at 20] [at 20] {Inf 0.0}]
    s21_mid $curves
} -returnCodes error -match glob -result {*s21 holds Inf 0.0, which is not a complex {re im}}

test curves-nan {a point of S11 that is not a number fails} -body {
    set curves [flat $frequencies]
    dict set curves s11 [lreplace [dict get $curves s11] [at 5] [at 5] {NaN 0.0}]
    s11_max $curves
} -returnCodes error -match glob -result {*s11 holds NaN 0.0, which is not a complex {re im}}

test curves-hex {a point of S22 written in hexadecimal fails} -body {
    set curves [flat $frequencies]
    dict set curves s22 [lreplace [dict get $curves s22] [at 5] [at 5] {0x1 0.0}]
    s22_max $curves
} -returnCodes error -match glob -result {*s22 holds 0x1 0.0, which is not a complex {re im}}

test curves-frequency {a frequency that is not a number fails} -body {
    s11_max [flat [lreplace [grid 1e9 1e9 5] 2 2 3e9x]]
} -returnCodes error -match glob -result {*the frequency 3e9x is not a number}

test curves-k-missing {K without S12 fails} -body {
    set curves [flat $frequencies]
    dict unset curves s12
    k_min $curves
} -returnCodes error -match glob -result {*the curves have no s12}

# Every figure and the CSV

test figures-all {figures gives every figure of a sweep} -body {
    set curves [put [fall [flat $frequencies] 15.5] s21 [at 15] 7]
    set result [figures $curves]
    list [lsort [dict keys $result]] [near [dict get $result s21_mid_db] 10 1e-12] \
        [near [dict get $result bw_3db_ghz] 15 1e-12] [dict get $result bw_beyond] \
        [near [dict get $result s11_max_db] -20 1e-12] [near [dict get $result s22_max_db] -20 1e-12] \
        [near [dict get $result k_min] [rollett [polar -20] [polar -30] [polar 10] [polar -20]] 1e-12] \
        [expr {[dict get $result gd_ripple_ps] < 1e-6}]
} -result {{bw_3db_ghz bw_beyond gd_ripple_ps k_min s11_max_db s21_mid_db s22_max_db} ok ok 0 ok ok ok 1}

test csv-rows {the CSV holds a comment, the header and a row per point} -body {
    set path [file join $work curves.csv]
    set curves [put [flat [grid 1e9 1e9 5]] s21 2 7.123456789]
    write_csv $path $curves
    set file [open $path]
    set lines [split [string trim [read $file]] "\n"]
    close $file
    set k [rollett [polar -20] [polar -30] [polar 10] [polar -20]]
    set k_low [rollett [polar -20] [polar -30] [polar 7.123456789] [polar -20]]
    list [string match "# *ladder::sparam*" [lindex $lines 0]] [lindex $lines 1] [llength $lines] \
        [expr {[lindex $lines 3] eq [format "2e+09,10,-20,-20,%.6g" $k]}] \
        [expr {[lindex $lines 4] eq [format "3e+09,7.12346,-20,-20,%.6g" $k_low]}]
} -result {1 freq_hz,s21_db,s11_db,s22_db,k 7 1 1}

test csv-unwritable {a CSV in a missing folder fails} -body {
    write_csv [file join $work none curves.csv] [flat [grid 1e9 1e9 5]]
} -returnCodes error -match glob -result {*none/curves.csv cannot be written}

# Reader on a real ngspice run

# Run the attenuator deck once in its own folder and return its wrdata file
proc simulate {} {
    global cases simulated work
    if {[info exists simulated]} {
        return $simulated
    }
    set folder [file join $work attenuator]
    file mkdir $folder
    file copy -force [file join $cases attenuator.sp] $folder
    puts "running ngspice on attenuator.sp in $folder"
    set status [catch {exec sh -c "cd '$folder' && ngspice -b attenuator.sp 2>&1"} log]
    set path [file join $folder s.txt]
    if {$status || ![file exists $path]} {
        error "ngspice did not write $path:\n$log"
    }
    set simulated $path
}

# Lines of the real file
proc real_lines {} {
    set file [open [simulate]]
    set lines [split [string trimright [read $file]] "\n"]
    close $file
    return $lines
}

# Write a garbled copy of the real file
proc garble {name lines} {
    global work
    set path [file join $work $name]
    set file [open $path w]
    if {[llength $lines] > 0} {
        puts $file [join $lines "\n"]
    }
    close $file
    return $path
}

test read-attenuator {S21 of the 6 dB pad read from ngspice is within 0.1% of the closed form} -body {
    set data [read_wrdata [simulate] {s11 s21 s12 s22}]
    set wanted [pad_s21 150 37.5 50]
    set results {}
    foreach s21 [dict get $data s21] s12 [dict get $data s12] s11 [dict get $data s11] {
        foreach value [list $s21 $s12] {
            set result [near [lindex $value 0] $wanted 1e-3]
            if {$result ne "ok" || abs([lindex $value 1]) > 1e-3 * $wanted} {
                lappend results "$value against $wanted"
            }
        }
        if {[lindex $s11 0] ** 2 + [lindex $s11 1] ** 2 > 1e-12} {
            lappend results "S11 $s11 is not matched"
        }
    }
    list [expr {[llength [dict get $data freq]] == [llength [real_lines]] - 1}] \
        [lsort [dict keys $data]] [near [lindex [dict get $data freq] 0] 10e6 1e-9] $results
} -result {1 {freq s11 s12 s21 s22} ok {}}

test read-subset {a part of the vectors can be read} -body {
    dict keys [read_wrdata [simulate] {s21}]
} -result {freq s21}

test read-absent {a missing file fails} -body {
    read_wrdata [file join $work absent.txt] {s21}
} -returnCodes error -match glob -result {*absent.txt cannot be read}

test read-empty {an empty file fails} -body {
    read_wrdata [garble empty.txt {}] {s21}
} -returnCodes error -match glob -result {*empty.txt:1: the file is empty}

test read-truncated {a truncated last row fails at its line} -body {
    set lines [real_lines]
    lset lines end [join [lrange [regexp -all -inline {\S+} [lindex $lines end]] 0 3]]
    read_wrdata [garble truncated.txt $lines] {s21}
} -returnCodes error -match glob -result "*truncated.txt:[llength [real_lines]]: the row has 4 columns*"

test read-text {a value that is not a number fails at its line} -body {
    set lines [real_lines]
    set words [regexp -all -inline {\S+} [lindex $lines 3]]
    lset words 3 0.5x
    lset lines 3 [join $words]
    read_wrdata [garble text.txt $lines] {s21}
} -returnCodes error -match glob -result {*text.txt:4: 0.5x in the column S_2_1 is not a number}

test read-no-vector {a vector that was not written fails at the header} -body {
    set lines {}
    foreach line [real_lines] {
        lappend lines [join [lrange [regexp -all -inline {\S+} $line] 0 6]]
    }
    read_wrdata [garble no_vector.txt $lines] {s11 s21 s12 s22}
} -returnCodes error -match glob -result {*no_vector.txt:1: the header has no vector S_2_2}

test read-unordered {frequencies that do not rise fail at their line} -body {
    set lines [real_lines]
    set lines [lreplace $lines 5 6 [lindex $lines 6] [lindex $lines 5]]
    read_wrdata [garble unordered.txt $lines] {s21}
} -returnCodes error -match glob -result {*unordered.txt:7: the frequency * does not rise above *}

test read-one-point {a file of one point fails} -body {
    read_wrdata [garble one_point.txt [lrange [real_lines] 0 1]] {s21}
} -returnCodes error -match glob -result {*one_point.txt:2: the file has too few rows (1) and at least 2 are needed}

test read-no-header {a file written without wr_vecnames fails} -body {
    read_wrdata [garble no_header.txt [lrange [real_lines] 1 end]] {s21}
} -returnCodes error -match glob -result {*no_header.txt:1: there is no header line, so wr_vecnames was not set}

test read-scales {a file written without wr_singlescale fails} -body {
    set lines {}
    foreach line [real_lines] {
        set words [regexp -all -inline {\S+} $line]
        lappend lines [join [linsert $words 3 [lindex $words 0]]]
    }
    read_wrdata [garble scales.txt $lines] {s21}
} -returnCodes error -match glob -result {*scales.txt:1: frequency is repeated, so wr_singlescale was not set}

finish
