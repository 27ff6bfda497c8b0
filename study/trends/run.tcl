# Trend study on the ideal-line netlist

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require cmdline
package require ladder::predict
package require ladder::netlist
package require ladder::sparam
package require ladder::size
source [file join $root study trends ngspice.tcl]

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

# Take line values at the corner's temperature with the half sections uncoupled
# The sizes can carry a layout's stray coupling of the half sections, and the
# study leaves it out so that the full sections' k is the only coupling swept.
proc study_line {sizes} {
    global given
    set line [::ladder::predict::line_values $sizes [dict get $::ladder::size::corners $given(corner) temperature]]
    dict set line k_half 0.0
    return $line
}

set sizes [::ladder::check::read_sizes $given(sizes)]
set cell [::ladder::predict::cell_values $sizes $given(tables) $given(corner)]
set line [study_line $sizes]

# Write the ngspice deck of a bare curve, with Lm and no coupling
if {$given(curve_deck) > 0} {
    set folder [file join $given(work) curve]
    set control [list "sp lin $given(curve_deck) 1e9 60e9" "set wr_singlescale" "set wr_vecnames" \
        "wrdata curve.txt S_1_1 S_2_1 S_1_2 S_2_2"]
    ::trends::write_deck $folder [::ladder::netlist::ideal $sizes $given(tables) $given(corner) \
        [dict create lm 1 k 0.0 k_half 0.0 control $control]]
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

# Judge whether S21 is flat up to the band edge
# The mid-band value is s21_mid, the least S21 from 1 GHz to 10 GHz, and the
# rule starts at 10 GHz because the middle band is where that value is taken.
# Above it S21 must stay within 1 dB of the mid-band value until it leaves
# that window for the last time on its way down to the 3 dB edge. The peak is
# the greatest S21 above 10 GHz anywhere on the grid, so it can lie past the
# edge.
proc flatness {curves {window 1.0} {start 10e9}} {
    set mid [::ladder::sparam::s21_mid $curves]
    set bandwidth [::ladder::sparam::bandwidth $curves]
    set edge [expr {[dict get $bandwidth ghz] * 1e9}]
    set peak ""
    set peak_frequency ""
    set levels {}
    foreach frequency [dict get $curves freq] value [dict get $curves s21] {
        if {$frequency < $start * (1 - 1e-9)} {
            continue
        }
        set level [expr {[::ladder::sparam::db $value] - $mid}]
        if {$peak eq "" || $level > $peak} {
            set peak $level
            set peak_frequency $frequency
        }
        if {$frequency < $edge} {
            lappend levels $level
        }
    }

    # Find where S21 last stands inside the window below the edge
    set last -1
    for {set index 0} {$index < [llength $levels]} {incr index} {
        if {[lindex $levels $index] >= -$window} {
            set last $index
        }
    }
    set reason ""
    set dip ""
    for {set index 0} {$index < [llength $levels]} {incr index} {
        set level [lindex $levels $index]
        if {$level > $window} {
            set reason peak
        }
        if {$index <= $last && $level < -$window && ($dip eq "" || $level < $dip)} {
            set dip $level
        }
    }
    if {$reason eq "" && $dip ne ""} {
        set reason [format "dip %.2f dB" $dip]
    }
    return [dict create flat [expr {$reason eq ""}] reason $reason peak_db $peak peak_ghz [expr {$peak_frequency / 1e9}] \
        edge_ghz [dict get $bandwidth ghz] beyond [dict get $bandwidth beyond]]
}

# Check the flatness rule on made-up curves
# Each curve is 10 dB to 10 GHz, then a bump or dip of the given height
# centred at 30 GHz, then a fall of 1 dB a GHz from 40 GHz.
proc made_up {bump} {
    set curves [dict create freq {} s11 {} s12 {} s21 {} s22 {}]
    for {set step 0} {$step <= 236} {incr step} {
        set frequency [expr {1e9 + $step * 250e6}]
        set ghz [expr {$frequency / 1e9}]
        set level [expr {10.0 + $bump * exp(-pow(($ghz - 30) / 3.0, 2))}]
        if {$ghz > 40} {
            set level [expr {$level - ($ghz - 40)}]
        }
        dict lappend curves freq $frequency
        dict lappend curves s21 [list [expr {pow(10, $level / 20)}] 0.0]
    }
    return $curves
}
foreach {bump expected} {0.0 1 0.5 1 1.5 0 -1.5 0} {
    set found [dict get [flatness [made_up $bump]] flat]
    if {$found != $expected} {
        puts stderr "trends: the flatness rule reads $found on a curve with a $bump dB bump at 30 GHz, expected $expected"
        exit 1
    }
}
puts "trends: flatness rule passes its four made-up curves"

# Sizes of a paper-like amplifier with fewer fingers per cell and more stages
# Density, bias and the line's rules are those of the product's sizing, so
# only the cell's width and the stage count change. Lm is resonated again
# with the smaller midpoint at the sizing's fc_min, as the sizing does.
proc paper_sizes {sizes tables corner stages fingers} {
    set pi [expr {acos(-1.0)}]
    set z0 [dict get $sizes spec z0_ohm]
    set m1 [dict get $sizes m1]
    set budget [dict get $sizes budgets $corner]
    set name [::ladder::characterise::table_name [dict get $budget section] [dict get $budget temperature]]
    set table [::ladder::tables::read_table [file join $tables $name]]
    set length [dict get $m1 l_um]
    set width [expr {$fingers * [dict get $m1 w_um] / [dict get $m1 ng]}]
    set ratio [expr {double($fingers) / [dict get $m1 ng]}]
    set density [dict get $m1 density_ua_per_um]
    set one [::ladder::tables::lookup $table $length [dict get $m1 vds_v] $density]
    set two [::ladder::tables::lookup $table $length [dict get $sizes m2 vds_v] $density]
    set wiring [expr {[dict get $sizes lines tap_wiring_ff] * 1e-15}]

    # Settle Cg with the spiral of Lg
    set cin [expr {$width * ([dict get $one cgg_ff_per_um] + [dict get $one cgd_ff_per_um]) * 1e-15}]
    set cg [expr {$cin + $wiring}]
    set settled 0
    for {set round 0} {$round < 40} {incr round} {
        set lg [expr {$z0 * $z0 * $cg}]
        set spiral [::ladder::size::spiral_for $lg]
        set next [expr {$cin + [dict get $spiral c] + $wiring}]
        if {abs($next - $cg) < 1e-5 * $cg} {
            set settled 1
            break
        }
        set cg $next
    }
    if {!$settled} {
        error "trends: the gate section of $fingers fingers did not settle"
    }
    set half [::ladder::size::spiral_for [expr {$lg / 2}]]

    # Pad the drain tap so that Cd equals Cg
    set cd_cell [expr {$width * [dict get $two cdd_ff_per_um] * 1e-15}]
    set pad [expr {$cg - $cd_cell - [dict get $spiral c] - $wiring}]
    if {$pad < 0} {
        error "trends: the drain tap of $fingers fingers holds more than Cg"
    }

    # Resonate Lm with the midpoint at fc_min
    set fc [expr {[dict get $sizes targets fc_min_ghz] * 1e9}]
    set c_mid [expr {$width * ([dict get $one cdd_ff_per_um] + [dict get $two cgg_ff_per_um] \
        - [dict get $two cgd_ff_per_um]) * 1e-15 + [dict get $sizes lm midpoint_wiring_ff] * 1e-15}]
    set lm_spiral [dict create c 0.0]
    for {set round 0} {$round < 6} {incr round} {
        set lm [expr {1 / (pow(2 * $pi * $fc, 2) * ($c_mid + [dict get $lm_spiral c]))}]
        set lm_spiral [::ladder::size::spiral_for $lm 1]
    }

    # Write the changed entries over the product's, dropping its layout's coupling
    dict unset sizes coupling
    dict set sizes spec stages $stages
    foreach device {m1 m2} {
        dict set sizes $device ng $fingers
        dict set sizes $device w_um $width
    }
    dict for {name entry} [dict get $sizes budgets] {
        dict set sizes budgets $name current_ma [expr {[dict get $entry current_ma] * $ratio}]
    }
    dict set sizes m1 current_ma [expr {[dict get $m1 current_ma] * $ratio}]
    dict set sizes m1 cin_ff [expr {$cin * 1e15}]
    dict set sizes m2 cdd_ff [expr {$cd_cell * 1e15}]
    foreach {key value} [list cg_ff [expr {$cg * 1e15}] cd_ff [expr {$cg * 1e15}] lg_ph [expr {$lg * 1e12}] \
            ld_ph [expr {$lg * 1e12}] pad_ff [expr {$pad * 1e15}] spiral [::ladder::size::spiral_record $spiral] \
            half_spiral [::ladder::size::spiral_record $half]] {
        dict set sizes lines $key $value
    }
    dict set sizes sections [::ladder::size::sections $stages $lg $cg $lg $cg]
    dict set sizes lm lm_ph [expr {$lm * 1e12}]
    dict set sizes lm c_mid_ff [expr {$c_mid * 1e15}]
    dict set sizes lm spiral [::ladder::size::spiral_record $lm_spiral]
    return $sizes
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

# Least predicted K above the grid, from 60.25 GHz to 120 GHz
proc k_above {line cell} {
    set frequencies {}
    for {set step 1} {$step <= 240} {incr step} {
        lappend frequencies [expr {60e9 + $step * 250e6}]
    }
    set curves [::ladder::predict::sweep $line $cell $frequencies]
    set least ""
    foreach s11 [dict get $curves s11] s12 [dict get $curves s12] s21 [dict get $curves s21] s22 [dict get $curves s22] {
        set k [::ladder::sparam::rollett $s11 $s12 $s21 $s22]
        if {$least eq "" || $k < $least} {
            set least $k
        }
    }
    return $least
}

# Run one case through ngspice and the prediction
proc run_case {sizing sizes name keep_lm k {above 0}} {
    global given
    set folder [file join $given(work) $name]
    puts "trends: $name, ngspice"
    set simulated [::trends::sp_curves $sizes $given(tables) $given(corner) $keep_lm $k $folder]

    puts "trends: $name, prediction"
    set line [study_line $sizes]
    dict set line k $k
    set cell [::ladder::predict::cell_values $sizes $given(tables) $given(corner)]
    if {!$keep_lm} {
        dict set cell lm 0.0
    }
    set predicted [::ladder::predict::sweep $line $cell [dict get $simulated freq]]

    set figures [dict create]
    foreach {source curves} [list ngspice $simulated prediction $predicted] {
        dict set figures $source [dict merge [::ladder::sparam::figures $curves] [flatness $curves]]
    }

    # Plot S21 and K of both sources
    set plot [file join $given(work) $name.svg]
    set sources [list ngspice [::ladder::predict::plot_columns $simulated] prediction [::ladder::predict::plot_columns $predicted]]
    set title [format "S21 and K of dist_amp, %s sizing, %s, %s, Lm %s, k %s" \
        $sizing $name $given(corner) [expr {$keep_lm ? "kept" : "shorted"}] $k]
    ::ladder::predict::write_svg $plot $sources $title s21_db
    puts "trends: wrote $plot"

    return [dict create name $name lm $keep_lm k $k figures $figures \
        difference [s21_difference $simulated $predicted] k_above [expr {$above ? [k_above $line $cell] : ""}]]
}

# Bounds of both tools in both senses
proc bounds {sizing sizes} {
    global given
    set line [study_line $sizes]
    set cell [::ladder::predict::cell_values $sizes $given(tables) $given(corner)]
    set frequencies [::ladder::predict::grid]
    set found [dict create]
    foreach sense {1 -1} {
        set label [expr {$sense > 0 ? "positive" : "negative"}]
        puts "trends: $sizing sizing, $label bound, prediction"
        dict set found prediction $label [::ladder::predict::bound $line $cell $frequencies $sense]
        puts "trends: $sizing sizing, $label bound, ngspice"
        dict set found ngspice $label [::trends::sp_bound $sizes $given(tables) $given(corner) $sense \
            [file join $given(work) bound_${sizing}_$label]]
    }
    return $found
}

# Text of a bound
proc bound_text {value} {
    expr {$value eq "" ? "none up to 0.99" : [format %+.4f $value]}
}

# Table of the cases
proc case_table {rows {above 0}} {
    set header "| Case | Lm | k | Bandwidth, ngspice | Peak, ngspice | Bandwidth, prediction | Peak, prediction | Least K, ngspice | Least K, prediction |"
    set rule "|---|---|---|---|---|---|---|---|---|"
    if {$above} {
        append header " Least K 60 to 120 GHz, prediction |"
        append rule "---|"
    }
    append header " Mid-band S21, ngspice | S21 difference 1 to 20 GHz |"
    append rule "---|---|"
    set lines [list $header $rule]
    foreach row $rows {
        set figures [dict get $row figures]
        set cells [list [dict get $row name] [expr {[dict get $row lm] ? "kept" : "shorted"}] [dict get $row k]]
        foreach source {ngspice prediction} {
            set figure [dict get $figures $source]
            lappend cells [format "%s%.2f GHz%s" [expr {[dict get $figure bw_beyond] ? "beyond " : ""}] \
                [dict get $figure bw_3db_ghz] [expr {[dict get $figure flat] ? "" : ", not flat ([dict get $figure reason])"}]]
            lappend cells [format "%+.2f dB at %.2f GHz" [dict get $figure peak_db] [dict get $figure peak_ghz]]
        }
        foreach source {ngspice prediction} {
            lappend cells [format "%.3f" [dict get $figures $source k_min]]
        }
        if {$above} {
            lappend cells [format "%.3f" [dict get $row k_above]]
        }
        lappend cells [format "%.2f dB" [dict get $figures ngspice s21_mid_db]] [format "%.2f dB" [dict get $row difference]]
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines "\n"]
}

# Judge the three trends in one source
# A moderate k lies strictly between 0 and the source's own positive bound,
# and an excessive k at twice ngspice's bound or beyond.
proc judge {rows source bound} {
    foreach row $rows {
        set case([dict get $row name]) [dict get $row figures $source]
        set k([dict get $row name]) [dict get $row k]
    }
    set verdicts {}

    # Take Lm against no Lm
    set before [dict get $case(paper_no_lm) bw_3db_ghz]
    set after [dict get $case(paper_lm) bw_3db_ghz]
    set holds [expr {$after > $before && [dict get $case(paper_lm) flat]}]
    lappend verdicts [list "Lm widens the bandwidth" \
        [format "%.2f GHz to %.2f GHz%s" $before $after [expr {[dict get $case(paper_lm) flat] ? "" : ", not flat"}]] \
        [expr {$holds ? "yes" : "no"}]]

    # Take the widest flat band at a moderate k
    set best ""
    foreach name [array names case] {
        if {$k($name) > 0 && ($bound eq "" || $k($name) < $bound) && [dict get $case($name) flat]} {
            if {$best eq "" || [dict get $case($name) bw_3db_ghz] > [dict get $case($best) bw_3db_ghz]} {
                set best $name
            }
        }
    }
    if {$best eq ""} {
        lappend verdicts [list "A moderate k widens it further" "no flat case below the bound" "no"]
    } else {
        set gain [expr {[dict get $case($best) bw_3db_ghz] - $after}]
        lappend verdicts [list "A moderate k widens it further" \
            [format "%.2f GHz to %.2f GHz at k %s (%+.2f GHz)" $after [dict get $case($best) bw_3db_ghz] $k($best) $gain] \
            [expr {$gain > 0 ? "yes" : "no"}]]
    }

    # Take K at twice the bound
    set least [dict get $case(paper_pos_200) k_min]
    lappend verdicts [list "A k past the bound drives K below 1" \
        [format "least K %.3f at k %s" $least $k(paper_pos_200)] [expr {$least < 1 ? "yes" : "no"}]]
    return $verdicts
}

# Run the product-sized cases
set frequencies [::ladder::predict::grid]
set bound [::ladder::predict::bound $line $cell $frequencies]
if {$bound eq ""} {
    puts stderr "trends: K stays above 1 up to k 0.99, so no case lies past the bound"
    exit 1
}
puts [format "trends: predicted stability bound on k %.4f" $bound]
set cases [list \
    no_lm      0 0.0 \
    lm         1 0.0 \
    lm_k       1 [format %.4f [expr {$bound / 2}]] \
    lm_k_past  1 [format %.4f [expr {min(0.99, 2 * $bound)}]]]
set product_bounds [bounds product $sizes]
set product_rows {}
foreach {name keep_lm k} $cases {
    lappend product_rows [run_case product $sizes $name $keep_lm $k]
}

# Run the paper-like cases at fractions of ngspice's bounds
set paper [paper_sizes $sizes $given(tables) $given(corner) 6 [expr {[dict get $sizes m1 ng] / 2}]]
set paper_line [study_line $paper]
set paper_cutoff [expr {1 / (acos(-1.0) * [dict get $paper_line z0] * [dict get $paper lines cg_ff] * 1e-15) / 1e9}]
puts [format "trends: paper-like sizing, %d stages of %d fingers, Cg %.1f fF, Lg %.1f pH, line cutoff %.1f GHz" \
    [dict get $paper spec stages] [dict get $paper m1 ng] [dict get $paper lines cg_ff] [dict get $paper lines lg_ph] $paper_cutoff]
set paper_bounds [bounds paper $paper]
set cases [list paper_no_lm 0 0.0 paper_lm 1 0.0]
foreach {label fractions} {positive {10 25 50 75 95 200} negative {50 95 200}} {
    set edge [dict get $paper_bounds ngspice $label]
    set sign [expr {$label eq "positive" ? "pos" : "neg"}]
    if {$edge eq ""} {
        puts stderr "trends: ngspice finds no $label bound on the paper-like sizing up to 0.99"
        exit 1
    }
    foreach fraction $fractions {
        set k [format %.4f [expr {max(-0.99, min(0.99, $edge * $fraction / 100.0))}]]
        lappend cases paper_${sign}_$fraction 1 $k
    }
}
set paper_rows {}
foreach {name keep_lm k} $cases {
    lappend paper_rows [run_case paper $paper $name $keep_lm $k 1]
}

# Print the results
set text [list "<!-- Generated by study/trends/run.tcl (make trends) -->" \
    [format "Corner %s, predicted stability bound on k %.4f." $given(corner) $bound] "" \
    "## Product sizing" "" [case_table $product_rows] "" \
    "## Bounds on k" "" \
    "| Sizing | Line cutoff | Positive, ngspice | Positive, prediction | Negative, ngspice | Negative, prediction |" \
    "|---|---|---|---|---|---|"]
set product_cutoff [expr {1 / (acos(-1.0) * [dict get $line z0] * [dict get $sizes lines cg_ff] * 1e-15) / 1e9}]
foreach {sizing found cutoff} [list product $product_bounds $product_cutoff paper $paper_bounds $paper_cutoff] {
    set cells [list $sizing [format "%.1f GHz" $cutoff]]
    foreach label {positive negative} {
        foreach source {ngspice prediction} {
            lappend cells [bound_text [dict get $found $source $label]]
        }
    }
    lappend text "| [join $cells { | }] |"
}
lappend text "" "## Paper-like sizing" "" \
    [format "%d stages of %d fingers (%.1f um), Cg %.1f fF, Lg %.1f pH, pad %.1f fF, Lm %.1f pH." \
        [dict get $paper spec stages] [dict get $paper m1 ng] [dict get $paper m1 w_um] [dict get $paper lines cg_ff] \
        [dict get $paper lines lg_ph] [dict get $paper lines pad_ff] [dict get $paper lm lm_ph]] "" \
    [case_table $paper_rows 1] "" \
    "## Trends on the paper-like sizing" "" \
    "| Trend | ngspice | Holds, ngspice | Prediction | Holds, prediction |" "|---|---|---|---|---|"
foreach verdict_ngspice [judge $paper_rows ngspice [dict get $paper_bounds ngspice positive]] \
        verdict_prediction [judge $paper_rows prediction [dict get $paper_bounds prediction positive]] {
    lappend text "| [lindex $verdict_ngspice 0] | [lindex $verdict_ngspice 1] | [lindex $verdict_ngspice 2] | [lindex $verdict_prediction 1] | [lindex $verdict_prediction 2] |"
}
set text [join $text "\n"]
puts $text
if {$given(out) ne ""} {
    package require ladder::files
    ::ladder::files::write_text $given(out) "$text\n"
    puts "trends: wrote $given(out)"
}
