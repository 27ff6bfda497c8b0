# Trend study on the ideal-line netlist

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require cmdline
package require ladder::predict
package require ladder::netlist
package require ladder::sparam

set options {
    {sizes.arg "build/size/dist_amp.tcl" "sizes file"}
    {tables.arg "tables" "folder of the characterisation tables"}
    {corner.arg "tt" "corner"}
    {work.arg "build/trends" "folder for the runs"}
    {out.arg "" "file for the results table, none by default"}
    {curve.arg "0" "only predict a curve of this many points, for timing"}
    {curve_deck.arg "0" "only write an ngspice deck of a curve of this many points, for timing"}
}
array set given [::cmdline::getoptions argv $options "tclsh study/trends/run.tcl ?options?"]
cd $root
set sizes [::ladder::check::read_sizes $given(sizes)]
set cell [::ladder::predict::cell_values $sizes $given(tables) $given(corner)]
set line [::ladder::predict::line_values $sizes]

# Write the ngspice deck of a bare curve, with Lm and no coupling
if {$given(curve_deck) > 0} {
    set folder [file join $given(work) curve]
    file mkdir $folder
    set control [list "sp lin $given(curve_deck) 1e9 60e9" "set wr_singlescale" "set wr_vecnames" \
        "wrdata curve.txt S_1_1 S_2_1 S_1_2 S_2_2"]
    set file [open [file join $folder deck.sp] w]
    puts $file [::ladder::netlist::ideal $sizes $given(tables) $given(corner) [dict create lm 1 k 0.0 control $control]]
    close $file
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    puts "trends: wrote [file join $folder deck.sp]"
    exit 0
}

# Time a bare curve of linear points from 1 GHz to 60 GHz
if {$given(curve) > 0} {
    set frequencies {}
    for {set step 0} {$step < $given(curve)} {incr step} {
        lappend frequencies [expr {1e9 + $step * 59e9 / ($given(curve) - 1)}]
    }
    ::ladder::predict::sweep $line $cell $frequencies
    exit 0
}

# Find the stability bound with Lm
set frequencies [::ladder::predict::grid]
set bound [::ladder::predict::bound $line $cell $frequencies]
if {$bound eq ""} {
    puts stderr "trends: K stays above 1 up to k 0.99, so no case lies past the bound"
    exit 1
}
puts [format "trends: predicted stability bound on k %.4f" $bound]

# Cases: name, Lm kept, k
set cases [list \
    no_lm      0 0.0 \
    lm         1 0.0 \
    lm_k       1 [format %.4f [expr {$bound / 2}]] \
    lm_k_past  1 [format %.4f [expr {min(0.99, 2 * $bound)}]]]

# The bench's grid in two sp runs, written with wrdata
set control {
    "sp dec 20 10e6 1e9"
    "set wr_singlescale"
    "set wr_vecnames"
    "wrdata low.txt S_1_1 S_2_1 S_1_2 S_2_2"
    "sp lin 237 1e9 60e9"
    "wrdata high.txt S_1_1 S_2_1 S_1_2 S_2_2"
}

# Join the two sweeps, dropping the repeated 1 GHz point
proc join_sweeps {low high} {
    set curves [dict create]
    set count [expr {[llength [dict get $low freq]] - 1}]
    foreach name {freq s11 s21 s12 s22} {
        dict set curves $name [concat [lrange [dict get $low $name] 0 [expr {$count - 1}]] [dict get $high $name]]
    }
    return $curves
}

# Largest difference of S21 in dB from 1 GHz to 20 GHz
proc s21_difference {simulated predicted} {
    set worst 0.0
    foreach frequency [dict get $simulated freq] a [dict get $simulated s21] b [dict get $predicted s21] {
        if {$frequency >= 1e9 * (1 - 1e-9) && $frequency <= 20e9 * (1 + 1e-9)} {
            set worst [expr {max($worst, abs([::ladder::sparam::db $a] - [::ladder::sparam::db $b]))}]
        }
    }
    return $worst
}

set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
set rows {}
foreach {name keep_lm k} $cases {
    set folder [file join $given(work) $name]
    file delete -force $folder
    file mkdir $folder
    set deck [::ladder::netlist::ideal $sizes $given(tables) $given(corner) [dict create lm $keep_lm k $k control $control]]
    set file [open [file join $folder deck.sp] w]
    puts $file $deck
    close $file
    file copy -force $kit $folder

    # Run ngspice
    puts "trends: $name, ngspice"
    if {[catch {exec sh -c "cd '$folder' && PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1"}]} {
        puts stderr "trends: ngspice failed on $name, see [file join $folder run.log]"
        exit 1
    }
    set low [::ladder::sparam::read_wrdata [file join $folder low.txt] {s11 s21 s12 s22}]
    set high [::ladder::sparam::read_wrdata [file join $folder high.txt] {s11 s21 s12 s22}]
    set simulated [join_sweeps $low $high]

    # Predict on the same grid
    puts "trends: $name, prediction"
    set case_line $line
    dict set case_line k $k
    set case_cell $cell
    if {!$keep_lm} {
        dict set case_cell lm 0.0
    }
    set predicted [::ladder::predict::sweep $case_line $case_cell [dict get $simulated freq]]

    set figures [dict create ngspice [::ladder::sparam::figures $simulated] prediction [::ladder::sparam::figures $predicted]]

    # Plot S21 and K of both sources
    set plot [file join $given(work) $name.svg]
    set sources [list ngspice [::ladder::predict::plot_columns $simulated] prediction [::ladder::predict::plot_columns $predicted]]
    set title [format "S21 and K of dist_amp, %s, %s, Lm %s, k %s" \
        $name $given(corner) [expr {$keep_lm ? "kept" : "shorted"}] $k]
    ::ladder::predict::write_svg $plot $sources $title s21_db
    puts "trends: wrote $plot"

    lappend rows [list $name $keep_lm $k $figures [s21_difference $simulated $predicted]]
}

# Print the results
set lines [list "| Case | Lm | k | Bandwidth, ngspice | Bandwidth, prediction | Least K, ngspice | Least K, prediction | Mid-band S21, ngspice | S21 difference 1 to 20 GHz |" \
    "|---|---|---|---|---|---|---|---|---|"]
foreach row $rows {
    lassign $row name keep_lm k figures difference
    set cells [list $name [expr {$keep_lm ? "kept" : "shorted"}] $k]
    foreach source {ngspice prediction} {
        set figure [dict get $figures $source]
        lappend cells [format "%s%.2f GHz" [expr {[dict get $figure bw_beyond] ? "beyond " : ""}] [dict get $figure bw_3db_ghz]]
    }
    foreach source {ngspice prediction} {
        lappend cells [format "%.3f" [dict get $figures $source k_min]]
    }
    lappend cells [format "%.2f dB" [dict get $figures ngspice s21_mid_db]] [format "%.2f dB" $difference]
    lappend lines "| [join $cells { | }] |"
}
puts [join $lines "\n"]
if {$given(out) ne ""} {
    set file [open $given(out) w]
    puts $file "<!-- Generated by study/trends/run.tcl (make trends) -->"
    puts $file [format "Corner %s, predicted stability bound on k %.4f.\n" $given(corner) $bound]
    puts $file [join $lines "\n"]
    close $file
    puts "trends: wrote $given(out)"
}
