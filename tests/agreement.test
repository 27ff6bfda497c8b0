# Prediction against ngspice on the netlist

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::predict
package require ladder::bench
package require ladder::sparam

set sizes_path [file join $root build size dist_amp.tcl]
set tables [file join $root tables]
set sizes [::ladder::check::read_sizes $sizes_path]

# Greatest size in dB of predicted less ngspice's S21 from 1 GHz to 20 GHz
set limit 1.5

# Hold predicted S21 to simulated S21 within the limit
proc hold {predicted simulated} {
    global limit
    set comparison [::ladder::predict::compare $predicted $simulated]
    if {abs([dict get $comparison worst_db]) <= $limit} {
        return ok
    }
    format "S21 differs by %+.2f dB at %.2f GHz" [dict get $comparison worst_db] \
        [expr {[dict get $comparison freq_hz] / 1e9}]
}

# Curves that the S-parameter bench wrote into a folder
proc bench_folder {folder} {
    set names {s11 s21 s12 s22}
    ::ladder::sparam::join_sweeps [::ladder::sparam::read_wrdata [file join $folder low.txt] $names] \
        [::ladder::sparam::read_wrdata [file join $folder high.txt] $names]
}

# Copy of curves with S21 scaled by a number of dB
proc shifted {curves decibels} {
    set factor [expr {10 ** ($decibels / 20.0)}]
    dict set curves s21 [lmap value [dict get $curves s21] {::ladder::matrix::scale $value $factor}]
    return $curves
}

# Spirals

# Admittance of each spiral into LA with LB and SUB grounded, from ngspice
# The model's own inductor2 subcircuit runs alone, so the series branch and
# the capacitance at LA are all that it holds.
proc spiral_admittances {spirals frequencies folder} {
    global root
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root models inductor2.spice] $folder
    set lines [list "inductor2 spirals alone" ".include inductor2.spice"]
    set vectors {}
    foreach {name parameters} $spirals {
        lassign $parameters w s d nr
        lappend lines "v$name a$name 0 dc 0 ac 1" \
            [format "x$name a$name 0 0 inductor2 w=%gu s=%gu d=%gu nr_r=%d" $w $s $d $nr]
        lappend vectors "i(v$name)"
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    foreach frequency $frequencies {
        lappend lines "ac lin 1 $frequency $frequency" "wrdata y[llength $lines].txt [join $vectors { }]"
    }
    lappend lines ".endc" ".end"
    set file [open [file join $folder deck.sp] w]
    puts $file [join $lines "\n"]
    close $file
    exec sh -c "cd '$folder' && ngspice -b deck.sp > run.log 2>&1"

    # Read each point's currents, taken out of the source, so Y = -I
    set found {}
    foreach path [lsort -dictionary [glob [file join $folder y*.txt]]] {
        set file [open $path]
        set rows [split [string trim [read $file]] "\n"]
        close $file
        set words [regexp -all -inline {\S+} [lindex $rows 1]]
        set values [lrange $words 1 end]
        foreach {name parameters} $spirals {re im} $values {
            dict lappend found $name [list [expr {-$re}] [expr {-$im}]]
        }
    }
    return $found
}

set spirals {
    line  {10 2.1 23.48 3}
    half  {14 2.1 29.11 2}
    lm    {18 2.1 72.81 1}
    choke {4 2.1 160 7}
}
set spiral_frequencies {1e9 10e9 20e9 40e9}
puts "agreement.test: running four inductor2 spirals alone in ngspice"
set admittances [spiral_admittances $spirals $spiral_frequencies [file join [temporaryDirectory] spirals]]

foreach {name geometry} $spirals {
    test spiral-$name "the prediction's series impedance and capacitance of the $name spiral are ngspice's" -body {
        lassign $geometry w s d nr
        set parts [::ladder::predict::spiral_parts [list w ${w}u s ${s}u d ${d}u nr_r $nr]]
        set found {}
        foreach frequency $spiral_frequencies simulated [dict get $admittances $name] {
            set omega [expr {2 * acos(-1.0) * $frequency}]
            set predicted [::ladder::matrix::add [::ladder::matrix::div {1.0 0.0} \
                [::ladder::predict::spiral_impedance $parts $frequency]] [list 0.0 [expr {$omega * [dict get $parts c] / 2}]]]
            lappend found [expr {[::ladder::matrix::abs [::ladder::matrix::sub $predicted $simulated]] \
                < 1e-4 * [::ladder::matrix::abs $simulated]}]
        }
        set found
    } -result {1 1 1 1}
}

# The amplifier at tt

set folder [file join [temporaryDirectory] sparam_tt]
puts "agreement.test: running the S-parameter bench at tt in $folder"
::ladder::bench::run $root sparam.sp tt $folder
set simulated [bench_folder $folder]
puts "agreement.test: predicting the amplifier on the bench's grid"
set values [::ladder::predict::amplifier_values $sizes $tables tt]
set predicted [::ladder::predict::amplifier_sweep $values [dict get $simulated freq]]
set comparison [::ladder::predict::compare $predicted $simulated]
puts [format "agreement.test: predicted S21 less ngspice's at tt, worst %+.3f dB at %.2f GHz over %d points" \
    [dict get $comparison worst_db] [expr {[dict get $comparison freq_hz] / 1e9}] [dict get $comparison points]]

test agreement-tt "the predicted S21 lies within $limit dB of ngspice's from 1 GHz to 20 GHz at tt" -body {
    hold $predicted $simulated
} -result ok

test agreement-points {the comparison at tt takes every bench point from 1 GHz to 20 GHz, 250 MHz apart} -body {
    dict get $comparison points
} -result 77

foreach decibels {2.0 -2.0} {
    test agreement-shifted$decibels "ngspice's curve shifted by $decibels dB fails the agreement" -body {
        hold $predicted [shifted $simulated $decibels]
    } -match glob -result "S21 differs by *"
}

test agreement-missing-file {a bench folder without its high sweep cannot be compared} -setup {
    set copy [file join [temporaryDirectory] missing]
    file delete -force $copy
    file copy $folder $copy
    file delete [file join $copy high.txt]
} -body {
    hold $predicted [bench_folder $copy]
} -cleanup {
    file delete -force $copy
} -returnCodes error -match glob -result {*high.txt cannot be read}

test agreement-garbled-file {a bench file with a word that is not a number cannot be compared} -setup {
    set copy [file join [temporaryDirectory] garbled]
    file delete -force $copy
    file copy $folder $copy
    set file [open [file join $copy high.txt]]
    set lines [split [read $file] "\n"]
    close $file
    set row [regexp -all -inline {\S+} [lindex $lines 5]]
    lset lines 5 [join [lreplace $row 3 3 nan] "  "]
    set file [open [file join $copy high.txt] w]
    puts -nonewline $file [join $lines "\n"]
    close $file
} -body {
    hold $predicted [bench_folder $copy]
} -cleanup {
    file delete -force $copy
} -returnCodes error -match glob -result {*high.txt:6: nan in the column * is not a number}

test agreement-short-band {ngspice's curves cut off below 1 GHz cannot be compared} -body {
    set low [::ladder::sparam::read_wrdata [file join $folder low.txt] {s11 s21 s12 s22}]
    set cut [dict create]
    foreach name {freq s11 s21 s12 s22} {
        dict set cut $name [lrange [dict get $low $name] 0 end-1]
    }
    set mine [::ladder::predict::amplifier_sweep $values [dict get $cut freq]]
    hold $mine $cut
} -returnCodes error -result {sparam: no grid point lies from 1 GHz to 20 GHz, so the S21 comparison cannot be found}

# The predict step with the bench

# Folder and printed output of predict -bench at tt on the committed sizes
# make runs the same step on the same sizes and views before make test, so
# its run is read where make holds it up to date, and the step is run here
# only where it does not.
proc bench_run {} {
    global root sizes_path tables
    set out [file join $root build predict]
    if {[made build/predict/tt_s21.csv] && [file exists [file join $out tt.log]]} {
        puts "agreement.test: reading make's run of predict -bench in $out"
        return [list $out [read_text [file join $out tt.log]]]
    }
    set out [file join [temporaryDirectory] predict]
    puts "agreement.test: running predict -bench into $out"
    set printed [exec tclsh [file join $root bin friar-ladder] predict -sizes $sizes_path -tables $tables -corner tt \
        -out $out -bench [file join $out ngspice_tt]]
    return [list $out $printed]
}

test predict-bench {predict -bench plots the predicted and ngspice S21 and K together and prints the worst difference} -body {
    lassign [bench_run] out printed
    set text [read_text [file join $out tt_s21.svg]]
    set curves {}
    foreach source {prediction ngspice} {
        foreach name {s21_db k} {
            lappend curves [regexp -all "<polyline class=\"curve\" data-name=\"$name\" data-source=\"$source\"" $text]
        }
    }
    list $curves [regexp {data-name="s11_db"} $text] [file exists [file join $out tt_ngspice.csv]] \
        [regexp {predicted S21 less ngspice's from 1 GHz to 20 GHz: worst [-+][0-9.]+ dB at [0-9.]+ GHz over 77 points} $printed]
} -cleanup {
    file delete -force [file join [temporaryDirectory] predict]
} -result {{1 1 1 1} 0 1 1}

file delete -force $folder [file join [temporaryDirectory] spirals]
finish
