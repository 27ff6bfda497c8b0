# Tests of the wake bench's post script

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::wake

set work [makeDirectory wake_runs]
set pi [expr {acos(-1.0)}]
set tone_hz $::ladder::wake::tone_hz

# Enabled S21 of every run in dB, the off gain of the amplifier in dB and
# the peak of the source's tone in V
set s21 10.0
set off -30.0
set tone 0.02

# Write lines to a file
proc write_file {path lines} {
    file mkdir [file dirname $path]
    set file [open $path w]
    if {[llength $lines] > 0} {
        puts $file [join $lines "\n"]
    }
    close $file
    return $path
}

# Lines of a file
proc read_lines {path} {
    set file [open $path]
    set lines [split [string trimright [read $file]] "\n"]
    close $file
    return $lines
}

# Compare two numbers within an absolute tolerance
proc within {found wanted tolerance} {
    if {abs($found - $wanted) <= $tolerance} {
        return ok
    }
    return "found $found, wanted $wanted within $tolerance"
}

# Write the S21 file of the sp analysis into a folder
proc write_s21 {folder {level ""} {lines ""}} {
    global s21
    if {$level eq ""} {
        set level $s21
    }
    if {$lines eq ""} {
        set size [expr {10 ** ($level / 20.0)}]
        set lines [list "frequency S_2_1 S_2_1" \
            [format "%.12e %.12e %.12e" 5e9 [expr {$size * cos(0.7)}] [expr {$size * sin(0.7)}]]]
    }
    write_file [file join $folder s21.txt] $lines
}

# Level of v(en) between 0 and 1 at a time after a nominal edge, a ramp of 60 ps
# The ramp is longer than twice the largest step, so the two samples
# around its middle lie on it and the interpolated edge is the nominal one.
proc ramp {elapsed} {
    expr {min(1.0, max(0.0, ($elapsed + 30e-12) / 60e-12))}
}

# Gain in dB from a list of {from_ns dB ...} at a time in s after an edge
proc gain {steps elapsed} {
    global off
    set result $off
    foreach {from level} $steps {
        if {$elapsed >= $from * 1e-9} {
            set result $level
        }
    }
    return $result
}

# Write both files of a wake run into a new folder and return the folder
# The options, each with a default, are:
#   -edges   rise and fall times of v(en) in ns, the last fall may be left out
#   -end     last time in ns
#   -steps   time steps in ps, repeated
#   -coarse  {from_ns to_ns ps} with a step of its own
#   -gains   for each edge, the gain in dB as {from_ns dB ...} after the edge
#   -pulse   peak in V of a wake pulse on v(out) that decays over 2 ns
#   -quiet   {from_ns to_ns} with the tone switched off
#   -high    high level of v(en) in V
#   -header  header line of wake.txt
proc write_run {name args} {
    global work pi tone_hz off tone
    set defaults {-edges {10.003} -end 60 -steps {7 13} -coarse {} -gains {{0 -30 3.0 10}}
        -pulse 0.0 -quiet {} -high 1.2 -header {time v(out) v(tone) v(en)}}

    # Set a variable for each option
    foreach {option value} [dict merge $defaults $args] {
        if {![dict exists $defaults $option]} {
            error "write_run: unknown option $option"
        }
        set [string range $option 1 end] $value
    }
    set folder [file join $work $name]
    file delete -force $folder
    write_s21 $folder

    # Split the edges into rises and falls
    set rises {}
    set falls {}
    foreach {rise fall} $edges {
        lappend rises [expr {$rise * 1e-9}]
        if {$fall ne ""} {
            lappend falls [expr {$fall * 1e-9}]
        }
    }

    # Write a row at every step
    set lines [list $header]
    set picoseconds 0
    set k 0
    while {$picoseconds <= $end * 1000} {
        set time [expr {$picoseconds * 1e-12}]

        # Find the enable and the edge that the amplifier wakes from
        set level 0.0
        set elapsed ""
        set index 0
        foreach rise $rises {
            set fall [lindex $falls $index]
            set level [expr {$level + [ramp [expr {$time - $rise}]]}]
            if {$fall ne ""} {
                set level [expr {$level - [ramp [expr {$time - $fall}]]}]
            }
            if {$time >= $rise && ($fall eq "" || $time < $fall)} {
                set elapsed [expr {$time - $rise}]
                set profile [lindex $gains $index]
            }
            incr index
        }

        # Make the tone and the output
        set on 1.0
        if {[llength $quiet] == 2 && $time >= [lindex $quiet 0] * 1e-9 && $time < [lindex $quiet 1] * 1e-9} {
            set on 0.0
        }
        set phase [expr {2 * $pi * $tone_hz * $time}]
        set source [expr {$on * $tone * sin($phase)}]
        if {$elapsed eq ""} {
            set output [expr {10 ** ($off / 20.0) * $source / 2}]
        } else {
            set size [expr {10 ** ([gain $profile $elapsed] / 20.0)}]
            set output [expr {$size * $on * $tone / 2 * sin($phase + 0.7) + $pulse * exp(-$elapsed / 2e-9)}]
        }
        lappend lines [format "%.12e %.12e %.12e %.12e" $time $output $source [expr {$high * $level}]]

        # Step to the next time
        if {[llength $coarse] == 3 && $picoseconds >= [lindex $coarse 0] * 1000 \
                && $picoseconds < [lindex $coarse 1] * 1000} {
            incr picoseconds [lindex $coarse 2]
        } else {
            incr picoseconds [lindex $steps [expr {$k % [llength $steps]}]]
        }
        incr k
    }
    write_file [file join $folder wake.txt] $lines
    return $folder
}

# Wake figure in ns of each edge of a run
proc wakes {folder} {
    lmap edge [::ladder::wake::edges $folder] {dict get $edge wake_ns}
}

# Run the post script as signoff does and return its exit status and output
proc run_post {folder} {
    global root
    if {$folder eq ""} {
        set status [catch {exec env -u SIGNOFF_DIR tclsh [file join $root lib ladder wake.tcl] 2>@1} output]
    } else {
        set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root lib ladder wake.tcl] 2>@1} output]
    }
    list $status $output
}

# Enabled S21

test s21-read {S21 of 10 dB at a phase of 0.7 rad is read from its two columns} -body {
    within [::ladder::wake::s21_db [write_s21 [file join $work s21_read]]] 10.0 1e-9
} -result ok

test s21-zero {an S21 of zero fails at its line} -body {
    ::ladder::wake::s21_db [write_s21 [file join $work s21_zero] "" {{frequency S_2_1 S_2_1} {5e9 0 0}}]
} -returnCodes error -match glob -result {*s21.txt:2: |S21| is zero*}

test s21-real {an S21 written in a single column fails at the header} -body {
    ::ladder::wake::s21_db [write_s21 [file join $work s21_real] "" {{frequency S_2_1} {5e9 0.5}}]
} -returnCodes error -match glob -result {*s21.txt:1: the vector S_2_1 is not complex}

test s21-absent-vector {a file without S_2_1 fails at the header} -body {
    ::ladder::wake::s21_db [write_s21 [file join $work s21_s11] "" {{frequency S_1_1 S_1_1} {5e9 0.1 0}}]
} -returnCodes error -match glob -result {*s21.txt:1: the header has no vector S_2_1}

test s21-frequency {a file without a row at 5 GHz fails} -body {
    ::ladder::wake::s21_db [write_s21 [file join $work s21_4ghz] "" {{frequency S_2_1 S_2_1} {4e9 3 0}}]
} -returnCodes error -match glob -result {*s21.txt: no row lies at 5 GHz}

test s21-nan {a part of S21 that is not a number fails at its line} -body {
    ::ladder::wake::s21_db [write_s21 [file join $work s21_nan] "" {{frequency S_2_1 S_2_1} {5e9 nan 0}}]
} -returnCodes error -match glob -result {*s21.txt:2: nan in the column S_2_1 is not a number}

# Wake by hand

test hand-step {an output that steps from -30 dB to S21 at 3 ns wakes in 3 ns} -body {
    # The gain steps from -30 dB to 10 dB exactly 3.0 ns after the edge at
    # 10.003 ns, which is the end of cycle 14. Cycles 0 to 14 lie 40 dB under
    # S21 and every later one lies on it, so the hand reading is 3.0 ns,
    # whatever the steps of the solver.
    set results {}
    foreach {name steps} {hand_7_13 {7 13} hand_1_25 {1 25 4 10}} {
        set found [wakes [write_run $name -steps $steps]]
        puts "steps of $steps ps: wake [join $found] ns"
        lappend results [within [lindex $found 0] 3.0 0.2] [within [lindex $found 0] 3.0 1e-6]
    }
    return $results
} -result {ok ok ok ok}

test hand-cycles {the cycles start at the edge, 200 ps apart, 40 dB under until 3 ns} -body {
    set cycles [::ladder::wake::cycles [write_run hand_cycles]]
    list [llength $cycles] [within [lindex $cycles 0 0] 10.003e-9 1e-18] \
        [within [lindex $cycles 15 0] 13.003e-9 1e-18] [within [lindex $cycles 14 1] -40.0 1e-6] \
        [within [lindex $cycles 15 1] 0.0 1e-6] [within [lindex $cycles end 1] 0.0 1e-6]
} -result {249 ok ok ok ok ok}

test hand-edges {the edge gives its time, no sleep, its wake and that it settled} -body {
    set edge [lindex [::ladder::wake::edges [write_run hand_edges]] 0]
    list [lsort [dict keys $edge]] [within [dict get $edge edge_s] 10.003e-9 1e-18] \
        [dict get $edge sleep_s] [within [dict get $edge wake_ns] 3.0 1e-6] [dict get $edge settled]
} -result {{edge_s settled sleep_s wake_ns} ok {} ok 1}

test hand-case {the names of the vectors are matched whatever their case} -body {
    within [lindex [wakes [write_run hand_case -header {TIME V(OUT) V(TONE) V(EN)}]] 0] 3.0 1e-6
} -result ok

test hand-at-once {an output in band from the edge on wakes in 0 ns} -body {
    wakes [write_run hand_at_once -gains {{0 10}}]
} -result 0.0

# Edge of the band

test band-outside {a last bad cycle at 1.05 dB from S21 either way sets the wake} -body {
    set results {}
    foreach level {11.05 8.95} {
        set found [wakes [write_run band_out -gains [list [list 0 -30 2.0 $level 3.0 10]]]]
        puts "1 ns at $level dB after 2 ns under S21: wake [join $found] ns"
        lappend results [within [lindex $found 0] 3.0 1e-6]
    }
    return $results
} -result {ok ok}

test band-inside {a last cycle at 0.95 dB from S21 either way is in band} -body {
    set results {}
    foreach level {10.95 9.05} {
        set found [wakes [write_run band_in -gains [list [list 0 -30 2.0 $level 3.0 10]]]]
        puts "1 ns at $level dB after 2 ns under S21: wake [join $found] ns"
        lappend results [within [lindex $found 0] 2.0 1e-6]
    }
    return $results
} -result {ok ok}

# Wake pulse

test pulse-trend {a 1 V pulse over 2 ns on the output moves the wake by less than a cycle} -body {
    # The pulse is 0.6 V at 1 ns, where the output's tone of 32 mV is in band.
    set plain [lindex [wakes [write_run pulse_none -gains {{0 -30 1.0 10}}]] 0]
    set pulsed [lindex [wakes [write_run pulse_1v -gains {{0 -30 1.0 10}} -pulse 1.0]] 0]
    puts "wake without the pulse $plain ns, with it $pulsed ns"
    list [within $plain 1.0 1e-6] [within $pulsed $plain 0.2]
} -result {ok ok}

# Several edges

set three {10.003 55.003 60.003 105.003 155.003}

test edges-greatest {the greatest of three wakes is taken whichever edge holds it} -body {
    set results {}
    foreach order {{2 4 6} {6 4 2} {2 6 4}} {
        set gains [lmap wake $order {list 0 -30 $wake 10}]
        set lines [::ladder::wake::post [write_run edges_[join $order _] -edges $three -end 200.01 -gains $gains]]
        puts "wakes of $order ns: [join $lines {, }]"
        lappend results [lindex $lines 0] [lrange $lines 2 4]
    }
    return $results
} -result [list {wake_ns = 6} {{wake_settled_ns = 2} {wake_sleep5_ns = 4} {wake_sleep50_ns = 6}} \
    {wake_ns = 6} {{wake_settled_ns = 6} {wake_sleep5_ns = 4} {wake_sleep50_ns = 2}} \
    {wake_ns = 6} {{wake_settled_ns = 2} {wake_sleep5_ns = 6} {wake_sleep50_ns = 4}}]

test edges-sleeps {each edge gives the time that v(en) was low before it} -body {
    set edges [::ladder::wake::edges [write_run edges_sleeps -edges $three -end 200.01 -gains {{0 10} {0 10} {0 10}}]]
    list [llength $edges] [dict get [lindex $edges 0] sleep_s] \
        [within [dict get [lindex $edges 1] sleep_s] 5e-9 1e-18] [within [dict get [lindex $edges 2] sleep_s] 50e-9 1e-18] \
        [within [dict get [lindex $edges 2] edge_s] 155.003e-9 1e-18]
} -result {3 {} ok ok ok}

test edges-long-sleep {a sleep of 1 us is named wake_sleep1000_ns} -body {
    set lines [::ladder::wake::post [write_run edges_1us -edges {10.003 55.003 1055.003} -end 1100.01 \
        -coarse {56 1054 500} -gains {{0 -30 2 10} {0 -30 5 10}}]]
    lrange $lines 2 3
} -result {{wake_settled_ns = 2} {wake_sleep1000_ns = 5}}

test edges-same-sleep {two sleeps that round to the same ns fail} -body {
    ::ladder::wake::post [write_run edges_same -edges {10.003 55.003 60.003 105.003 110.203} \
        -end 160 -gains {{0 10} {0 10} {0 10}}]
} -returnCodes error -match glob -result {*edge at 110.203 ns gives the name wake_sleep5_ns a second time*}

# Edges that never settle

test settle-never {an output that stays off gives the window's length and one unsettled edge} -body {
    set lines [::ladder::wake::post [write_run settle_never -edges {10.003 55.003} -end 60 -gains {{0 -30}}]]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines end]
} -result {{wake_ns = 45} {wake_settled_ns = 45} {unsettled_edges = 1}}

test settle-last-ten {a dip in the tenth cycle from the end leaves the edge unsettled} -body {
    # The window of 45 ns holds cycles 0 to 224, so cycle 215 from 43.0 ns
    # to 43.2 ns is the tenth from the end and cycle 214 the eleventh.
    set late [lindex [::ladder::wake::edges [write_run settle_late -edges {10.003 55.003} -end 60 \
        -gains {{0 -30 1.0 10 43.0 12 43.2 10}}]] 0]
    set early [lindex [::ladder::wake::edges [write_run settle_early -edges {10.003 55.003} -end 60 \
        -gains {{0 -30 1.0 10 42.8 12 43.0 10}}]] 0]
    list [within [dict get $late wake_ns] 45.0 1e-6] [dict get $late settled] \
        [within [dict get $early wake_ns] 43.0 1e-6] [dict get $early settled]
} -result {ok 0 ok 1}

test settle-quiet {a tone switched off for 1 ns in the window counts as out of band} -body {
    set folder [write_run settle_quiet -gains {{0 -30 1.0 10}} -quiet {15.003 16.003}]
    set cycles [::ladder::wake::cycles $folder]
    list [within [lindex [wakes $folder] 0] 6.0 1e-6] [lindex $cycles 27 1] [within [lindex $cycles 30 1] 0.0 1e-6]
} -result {ok {} ok}

test settle-window-edge {a window of 40.1 ns holds 200 cycles} -body {
    set folder [write_run window_40 -edges {10.003 50.103} -end 55]
    list [llength [::ladder::wake::cycles $folder]] [within [lindex [wakes $folder] 0] 3.0 1e-6]
} -result {200 ok}

# Runs that cannot be judged

test fail-no-wake {a folder without wake.txt fails} -body {
    set folder [file join $work fail_no_wake]
    write_s21 $folder
    ::ladder::wake::post $folder
} -returnCodes error -match glob -result {*fail_no_wake/wake.txt cannot be read}

test fail-no-s21 {a folder without s21.txt fails} -body {
    set folder [write_run fail_no_s21]
    file delete [file join $folder s21.txt]
    ::ladder::wake::post $folder
} -returnCodes error -match glob -result {*fail_no_s21/s21.txt cannot be read}

# Garble line 100 of a good run's wake.txt by a script on its words
proc garble {name script} {
    set folder [write_run $name]
    set path [file join $folder wake.txt]
    set lines [read_lines $path]
    lset lines 99 [join [apply [list words $script] [regexp -all -inline {\S+} [lindex $lines 99]]]]
    write_file $path $lines
    return $folder
}

test fail-text {a value that is not a number fails at its line} -body {
    ::ladder::wake::post [garble fail_text {lreplace $words 1 1 0.5x}]
} -returnCodes error -match glob -result {*wake.txt:100: 0.5x in the column v(out) is not a number}

test fail-nan {a NaN fails at its line} -body {
    ::ladder::wake::post [garble fail_nan {lreplace $words 2 2 nan}]
} -returnCodes error -match glob -result {*wake.txt:100: nan in the column v(tone) is not a number}

test fail-short-row {a row with a column too few fails at its line} -body {
    ::ladder::wake::post [garble fail_short {lrange $words 0 2}]
} -returnCodes error -match glob -result {*wake.txt:100: the row has 3 columns and the header has 4}

test fail-no-column {a file without v(en) fails at the header} -body {
    set folder [write_run fail_column]
    set path [file join $folder wake.txt]
    write_file $path [lmap line [read_lines $path] {join [lrange [regexp -all -inline {\S+} $line] 0 2]}]
    ::ladder::wake::post $folder
} -returnCodes error -match glob -result {*wake.txt:1: the header has no vector v(en)}

test fail-no-edge {an enable that stays at 0 V has no rising edge} -body {
    ::ladder::wake::post [write_run fail_no_edge -high 0.0]
} -returnCodes error -match glob -result {*v(en) peaks at 0 V*so there is no rising edge}

test fail-starts-high {an enable that is high from the start fails} -body {
    ::ladder::wake::post [write_run fail_high -edges {-1 50.003}]
} -returnCodes error -match glob -result {*wake.txt:2: v(en) starts high at 1.2 V*}

test fail-few-samples {a cycle of 5 samples fails, naming the cycle and file} -body {
    ::ladder::wake::post [write_run fail_few -coarse {20 21 40}]
} -returnCodes error -match glob -result {*wake.txt: cycle 50 after the edge at 10.003 ns (20.003 ns to 20.203 ns) holds 5 samples and the fit needs 6}

test fail-six-samples {cycles of 6 samples are fitted} -body {
    # Steps of 33 ps from 20 ns to 21 ns leave cycles 50 to 54 with 6 samples each.
    wakes [write_run few_six -coarse {20 21 33}]
} -result 3.0

test fail-short-window {a window of 39.9 ns fails} -body {
    ::ladder::wake::post [write_run fail_window -edges {10.003 49.903} -end 55]
} -returnCodes error -match glob -result {*window after the edge at 10.003 ns is 39.9 ns long, under the 40 ns*}

test fail-short-end {a window cut short by the end of the data fails} -body {
    ::ladder::wake::post [write_run fail_end -end 45]
} -returnCodes error -match glob -result {*window after the edge at 10.003 ns is 34.997 ns long*}

test fail-no-tone {a tone that is off in every window fails} -body {
    ::ladder::wake::post [write_run fail_no_tone -quiet {0 100}]
} -returnCodes error -match glob -result {*v(tone) holds no tone at 5 GHz in any window}

# Post script as signoff runs it

test post-good {the post script prints every figure in order and exits 0} -body {
    set folder [write_run post_good -edges $three -end 200.01 -gains {{0 -30 2 10} {0 -30 6 10} {0 -30 4 10}}]
    set result [run_post $folder]
    puts [lindex $result 1]
    return $result
} -result [list 0 [join {{wake_ns = 6} {s21_5ghz_db = 10} {wake_settled_ns = 2} {wake_sleep5_ns = 6}
    {wake_sleep50_ns = 4} {unsettled_edges = 0}} "\n"]]

test post-no-dir {the post script without SIGNOFF_DIR fails} -body {
    run_post ""
} -match glob -result {1 {wake: SIGNOFF_DIR is not set*}}

test post-empty {the post script on an empty folder fails} -body {
    set folder [file join $work post_empty]
    file mkdir $folder
    run_post $folder
} -match glob -result {1 {*post_empty/s21.txt cannot be read*}}

# Speed

test speed-60000 {a file of 60000 rows is read and judged in a few seconds} -body {
    set folder [write_run speed -edges {10.003 310.003 360.003} -end 600 \
        -gains {{0 -30 3.0 10} {0 -30 2.0 10}}]
    set rows [expr {[llength [read_lines [file join $folder wake.txt]]] - 1}]
    set start [clock milliseconds]
    set lines [::ladder::wake::post $folder]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "$rows rows in $seconds s: [join $lines {, }]"
    list [expr {$rows >= 60000}] [expr {$seconds < 10}] [lindex $lines 0]
} -result {1 1 {wake_ns = 3}}

finish
