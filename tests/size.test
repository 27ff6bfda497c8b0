# Tests of the specification reader and the sizing step

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::spec
package require ladder::size
package require ladder::tables
package require ladder::check

set pi [expr {acos(-1.0)}]
set cases [file join $root tests cases spec]
set spec [::ladder::spec::read_spec [file join $root spec dist_amp.spec]]
set sizes [::ladder::size::size $spec [file join $root tables]]

# Specification

test spec-committed {the committed specification is read} -body {
    list [dict get $spec stages] [dict get $spec bandwidth_ghz] [dict get $spec z0_ohm]
} -result {4 20 50}

foreach {name message} {
    unknown_key.spec  {unknown_key.spec:14: unknown key gain_db}
    missing_key.spec  {missing_key.spec: z0_ohm is missing}
    not_number.spec   {not_number.spec:12: power_mw = forty is not a plain decimal number}
    out_of_range.spec {out_of_range.spec:10: vdrain_v = 5.0 is outside 1.5 to 3.3}
    one_stage.spec    {one_stage.spec:4: stages = 1 is not supported, the tool sizes 2 to 8 stages}
    nine_stages.spec  {nine_stages.spec:4: stages = 9 is not supported, the tool sizes 2 to 8 stages}
    half_stage.spec   {half_stage.spec:4: stages = 4.5 is not a whole number}
    two_values.spec   {two_values.spec:7: expected a key and one value, got 'z0_ohm          50 60'}
    empty.spec        {empty.spec: the file holds no keys}
    twice.spec        {twice.spec:13: power_mw is given twice}
    nan.spec          {nan.spec:5: bandwidth_ghz = NaN is not a plain decimal number}
    inf.spec          {inf.spec:12: power_mw = Inf is not a plain decimal number}
    octal.spec        {octal.spec:4: stages = 010 is not a plain decimal number}
    hex.spec          {hex.spec:4: stages = 0x4 is not a plain decimal number}
} {
    test spec-[file rootname $name] "the reader refuses $name with its line" -body {
        ::ladder::spec::read_spec [file join $cases $name]
    } -returnCodes error -match glob -result "*$message"
}

# Write the committed specification with one value replaced
proc spec_with {key value} {
    global root
    set file [open [file join $root spec dist_amp.spec]]
    set text [read $file]
    close $file
    regsub -line "^$key\\s+\\S+" $text "$key $value" text
    set path [file join [temporaryDirectory] specs $key.spec]
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# Every key at both edges of its range, and just past each
foreach {key low high below above} {
    stages          2    8    1       9
    bandwidth_ghz   1    60   0.999   60.001
    s21_mid_db      0    30   -0.001  30.001
    z0_ohm          25   100  24.999  100.001
    vdrain_v        1.5  3.3  1.499   3.301
    vdd_v           1.0  1.5  0.999   1.501
    power_mw        1    500  0.999   500.001
    wake_ns         1    1000 0.999   1000.001
} {
    test spec-$key-edges "$key is read at $low and at $high" -body {
        list [dict get [::ladder::spec::read_spec [spec_with $key $low]] $key] \
            [dict get [::ladder::spec::read_spec [spec_with $key $high]] $key]
    } -result [list $low $high]

    foreach value [list $below $above] {
        test spec-$key-past-$value "$key = $value is refused" -body {
            ::ladder::spec::read_spec [spec_with $key $value]
        } -returnCodes error -match glob -result "*$key.spec:*: $key = $value *"
    }
}

test spec-missing-file {a missing specification fails} -body {
    ::ladder::spec::read_spec [file join $cases none.spec]
} -returnCodes error -match glob -result {*none.spec: cannot be read}

# Lines by hand

test hand-cg {Cg is the cell's input, the spiral's capacitance and the tap wiring} -body {
    # Cin = W (Cgg + Cgd) at M1's density from the tt table, VDS 0.6 V
    set m1 [dict get $sizes m1]
    set table [::ladder::tables::read_table [file join $root tables mos_tt_27C.csv]]
    set point [::ladder::tables::lookup $table [dict get $m1 l_um] 0.6 [dict get $m1 density_ua_per_um]]
    set cin [expr {[dict get $m1 w_um] * ([dict get $point cgg_ff_per_um] + [dict get $point cgd_ff_per_um])}]
    set hand [expr {$cin + [dict get $sizes lines spiral c_ff] + 10.0}]
    near [dict get $sizes lines cg_ff] $hand 0.002
} -result ok

test hand-lg {Lg = Z0^2 Cg} -body {
    near [dict get $sizes lines lg_ph] [expr {50.0 * 50.0 * [dict get $sizes lines cg_ff] * 1e-3}] 1e-9
} -result ok

test hand-fc {fc = 1/(pi sqrt(Lg Cg)) is at least 1.5 times 20 GHz} -body {
    set lg [expr {[dict get $sizes lines lg_ph] * 1e-12}]
    set cg [expr {[dict get $sizes lines cg_ff] * 1e-15}]
    set fc [expr {1 / ($pi * sqrt($lg * $cg))}]

    # 1/(pi 50 ohm 30 GHz) is 212.2 fF
    list [expr {$fc >= 30e9}] [near [dict get $sizes targets cg_max_ff] 212.2066 1e-5]
} -result {1 ok}

test hand-gain {the gain at tt from the same table values} -body {
    # S21 = n gm Z0 / 2, less n R / (2 Z0) nepers of line loss, R = 2 pi 20 GHz Lg / 20,
    # less the 0.17 dB that the feed bench found the chosen feed to lose
    set gm [expr {[dict get $sizes budgets tt gm_ms] * 1e-3}]
    set r [expr {2 * $pi * 20e9 * [dict get $sizes lines spiral l_ph] * 1e-12 / 20}]
    set hand [expr {20 * log10(4 * $gm * 50 / 2) - 8.685889638 * 4 * $r / 100 - 0.17}]
    near [dict get $sizes budgets tt gain_db] $hand 1e-6
} -result ok

# Line spiral's R at 20 GHz by hand at a temperature: the metal's DC part
# by 1 + 3.8e-3 (T - 27), the rest of the stated Q's R by its square root to
# second order, 1 + 1.9e-3 (T - 27) - 1.805e-6 (T - 27)^2
proc line_r {sizes metal added} {
    global pi
    set spiral [dict get $sizes lines spiral]
    set stated [expr {2 * $pi * 20e9 * [dict get $spiral l_ph] * 1e-12 / 20}]
    set rdc [::ladder::inductor::dc_resistance [dict get $spiral w_um] [dict get $spiral s_um] [dict get $spiral d_um] \
        [dict get $spiral nr_r]]
    return [expr {$rdc * $metal + ($stated - $rdc) * $added}]
}

test hand-gain-slow-hot {the gain at slow_hot takes the line spiral's R at 85 C} -body {
    set gm [expr {[dict get $sizes budgets slow_hot gm_ms] * 1e-3}]
    set r [line_r $sizes 1.2204 1.10412798]
    set hand [expr {20 * log10(4 * $gm * 50 / 2) - 8.685889638 * 4 * $r / 100 - 0.17}]
    list [near [dict get $sizes budgets slow_hot gain_db] $hand 1e-6] \
        [near [dict get $sizes targets line_loss_db] [expr {8.685889638 * 4 * $r / 100}] 1e-6]
} -result {ok ok}

test hand-gain-fast-cold {the gain at fast_cold takes the line spiral's R at -40 C} -body {
    set gm [expr {[dict get $sizes budgets fast_cold gm_ms] * 1e-3}]
    set r [line_r $sizes 0.7454 0.864597355]
    set hand [expr {20 * log10(4 * $gm * 50 / 2) - 8.685889638 * 4 * $r / 100 - 0.17}]
    near [dict get $sizes budgets fast_cold gain_db] $hand 1e-6
} -result ok

test line-loss-order {the line loses most at 85 C and least at -40 C} -body {
    set found {}
    foreach temperature {-40 27 85} {
        lappend found [::ladder::size::sizes_loss_db $sizes $temperature]
    }
    lassign $found cold typical hot
    expr {$cold < $typical && $typical < $hot}
} -result 1

test hand-power {the power at tt from the same table values} -body {
    # Four cells at W times the density of the tt table from 2.0 V, and the
    # bias cell's 1.083 mA from 2.0 V and 0.488 mA from 1.2 V
    set m1 [dict get $sizes m1]
    set current [expr {[dict get $m1 w_um] * [dict get $m1 density_ua_per_um] * 1e-6}]
    near [dict get $sizes budgets tt power_mw] [expr {(4 * $current * 2.0 + 1.083e-3 * 2.0 + 0.488e-3 * 1.2) * 1e3}] 1e-6
} -result ok

test hand-power-slow-hot {the power at slow_hot counts the bias cell at 85 C and wcs rppd from 1.8 V and 1.08 V} -body {
    # The bias cell's draws scale by 358.15 K / 300.15 K over wcs rppd's
    # 1.11009 at 85 C: 1.0749 (1.083 mA 1.8 V + 0.488 mA 1.08 V) = 2.662 mW
    set current [expr {[dict get $sizes budgets slow_hot current_ma] * 1e-3}]
    set scale [expr {358.15 / 300.15 / 1.11009}]
    set bias [expr {$scale * (1.083e-3 * 1.8 + 0.488e-3 * 1.08)}]
    list [format %.3f [expr {$bias * 1e3}]] \
        [near [dict get $sizes budgets slow_hot power_mw] [expr {(4 * $current * 1.8 + $bias) * 1e3}] 1e-9]
} -result {2.662 ok}

test bias-power-unknown {a corner or temperature without an rppd value fails} -body {
    list [catch {::ladder::size::bias_power $spec 27 nokit 1.0} one] $one \
        [catch {::ladder::size::bias_power $spec 26 typ 1.0} two] $two
} -result {1 {size: no rppd value for the corner nokit at 27 C} 1 {size: no rppd value for the corner typ at 26 C}}

test bias-power-garbled {a supply share that is not a number fails} -body {
    ::ladder::size::bias_power $spec 27 typ 1.0V
} -returnCodes error -match glob -result {*non-numeric*}

test gain-slow-hot {the gain at slow_hot meets the mid-band row with its margin} -body {
    near [dict get $sizes budgets slow_hot gain_db] 8.5 1e-3
} -result ok

test drain-match {Cd equals Cg, with a pad that is not negative} -body {
    list [near [dict get $sizes lines cd_ff] [dict get $sizes lines cg_ff] 1e-9] [expr {[dict get $sizes lines pad_ff] >= 0}]
} -result {ok 1}

test cascode-tau {the cascode gate settles under 1.5 ns} -body {
    set cascode [dict get $sizes cascode]
    list [expr {[dict get $cascode tau_ns] < 1.5}] \
        [near [dict get $cascode tau_ns] [expr {[dict get $cascode r_ohm] * [dict get $cascode bypass_pf] * 1e-3}] 1e-9]
} -result {1 ok}

test rd-width {the step's RD is at least 10 um wide and within rppd's limits per um and per contact} -body {
    set feed [dict get [::ladder::check::read_sizes [file join $root build size dist_amp.tcl]] feed]
    list [expr {[dict get $feed rd_w_um] >= 10}] \
        [expr {[dict get $feed rd_current_ma] / [dict get $feed rd_w_um] <= 1.2}] \
        [expr {[dict get $feed rd_current_ma] / [dict get $feed rd_contacts] <= 0.3}]
} -result {1 1 1}

test spirals-q {every spiral has a metal Q of at least 20} -body {
    set found {}
    foreach spiral [list [dict get $sizes lines spiral] [dict get $sizes lines half_spiral] [dict get $sizes lm spiral]] {
        lappend found [expr {[dict get $spiral q_metal] >= 20}]
    }
    set found
} -result {1 1 1}

test spiral-hand {the line spiral's L from the inductor model} -body {
    set spiral [dict get $sizes lines spiral]
    near [dict get $spiral l_ph] [expr {[::ladder::inductor::inductance [dict get $spiral w_um] \
        [dict get $spiral s_um] [dict get $spiral d_um] [dict get $spiral nr_r]] * 1e12}] 1e-9
} -result ok

test sections-count {a design of n stages has n - 1 full sections} -body {
    llength [dict get $sizes sections]
} -result 3

foreach stages {3 8} {
    test stages-$stages "a design of $stages stages is sized" -body {
        set other [::ladder::size::size [dict replace $spec stages $stages] [file join $root tables]]
        list [llength [dict get $other sections]] [near [dict get $other budgets slow_hot gain_db] 8.5 1e-3]
    } -result [list [expr {$stages - 1}] ok]
}

test stages-2 {two stages cannot reach the mid-band row, and the step says why} -body {
    ::ladder::size::size [dict replace $spec stages 2] [file join $root tables]
} -returnCodes error -match glob -result {size: no M1 in * gives the gm of the mid-band row with the gate section under * fF, the most that a line cutoff of 30 GHz allows, and the last M1 tried was refused: size: * cannot give * mS in *, even at the table's greatest current density}

# Print the report of a sizing with its power row replaced
proc report_with {power} {
    global sizes
    set copy $sizes
    dict set copy spec power_mw $power
    ::ladder::size::report $copy
}

# Name the corners that a report marks
proc marked {report} {
    regexp -all -inline -line {(?:OVER|UNDER) \S+ at \S+} $report
}

test report-over {the report names the corner over the power row under constant gm} -body {
    ::ladder::size::report $sizes
} -match glob -result {*OVER power at fast_cold is 46.4 mW, above the 40 mW row*}

test report-under {a row just above the budget's gain at slow_hot marks that corner alone} -body {
    set copy $sizes
    dict set copy spec power_mw 50
    dict set copy spec s21_mid_db [expr {[dict get $sizes budgets slow_hot gain_db] + 0.001}]
    marked [::ladder::size::report $copy]
} -result {{UNDER S21 at slow_hot}}

test report-within {with a 50 mW row the report marks no corner} -body {
    marked [report_with 50]
} -result {}

test report-marked {with the budget's own fast_cold power as the row the report still passes it, just under it marks it} -body {
    set power [dict get $sizes budgets fast_cold power_mw]
    list [marked [report_with $power]] [marked [report_with [expr {$power * 0.999}]]]
} -result {{} {{OVER power at fast_cold}}}

test report-design-current {the report's first line says that its tt current is the constant-gm design's} -body {
    lindex [split [::ladder::size::report $sizes] "\n"] 0
} -match glob -result {size: M1 and M2 99.0 um (18 fingers) at L 0.13 um, sized at * mA at tt under a constant-gm bias that meets the gain row at slow_hot}

test report-marked-copy {the pattern of report-within finds a corner marked in a copy of the report} -body {
    set report [report_with 50]
    regsub {size: tt } $report "size: UNDER S21 at tt is 7.90 dB, below the 8 dB row\nsize: tt " report
    marked $report
} -result {{UNDER S21 at tt}}

# Command line

# Folder and printed output of the step's run on the committed specification
# make sizes the same specification from the same tables before make test,
# so its run is read where make holds it up to date, and the step is run
# here only where it does not.
proc committed_run {} {
    global root
    set folder [file join $root build size]
    if {[made build/size/dist_amp.tcl] && [file exists [file join $folder dist_amp.log]]} {
        puts "size.test: reading make's run of the step in $folder"
        return [list $folder [read_text [file join $folder dist_amp.log]]]
    }
    set folder [file join [temporaryDirectory] cli]
    puts "size.test: running the step into $folder"
    set printed [exec tclsh [file join $root bin friar-ladder] size -spec [file join $root spec dist_amp.spec] \
        -tables [file join $root tables] -out [file join $folder dist_amp.tcl]]
    return [list $folder $printed]
}

test made-no-rule {a target that make has no rule for is not taken as made} -body {
    made build/size/nothing.tcl
} -result 0

test report-file {the step writes the report beside the sizes} -body {
    # Keep what the step prints for step-summary
    lassign [committed_run] folder ::printed
    set text [read_text [file join $folder dist_amp.report]]
    # Under the bias law no corner is marked, and RD is sized
    list [string match "# Generated by*" $text] [marked $text] [string match "*RD as rppd * um by * um with * contacts*" $text] \
        [string match "*at the cells' currents of the bias cell as built*" $text]
} -result {1 {} 1 1}

test report-units {the report's case tables give their currents in mA and count the power of every supply} -body {
    list [regexp -line {^size: case +pairing +least +most +law +cell +S21 frm +S21 pre +mW frm +mW cnt +marks +built +S21 +mW$} $text] \
        [regexp -line {^size: windows of cell current in mA } $text] \
        [regexp -line {^size: \(frm\) and counted over every supply \(cnt\)} $text] \
        [regexp -line {^size: corner .* power mW .*\(at the cells' currents of the bias cell as built\)$} $text]
} -result {1 1 1 1}

test step-summary {the step prints the law, each corner's current and power, k and where the report went, not the report} -body {
    set lines [split $::printed "\n"]
    set found {}
    foreach pattern {
        {^size: bias law [0-9]+% PTAT and [0-9]+% flat across rppd, [0-9.]+ mA at 27 C and typical rppd, fits [0-9]+ of 81 pairings$}
        {^size: (tt|slow_hot|fast_cold) +[0-9.]+ mA, [0-9.]+ mW over every supply$}
        {^size: coupled pairs k [-+][0-9.]+ by the model, (negative|positive) sense$}
        {^size: wrote .*dist_amp.tcl and the report .*dist_amp.report$}
        {^size: (pairing |M1 and M2 |stray \S+ to )|least K}
    } {
        lappend found [llength [lsearch -all -regexp $lines $pattern]]
    }
    set found
} -result {1 3 1 1 0}

# Candidates in both orders

# At 10 GHz every length sizes, at 3.57, 4.63 and 8.26 mA
set slower [dict replace $spec bandwidth_ghz 10]

test lengths-order {the least current is picked whichever length comes first} -body {
    set found {}
    foreach lengths {{0.13 0.2 0.3} {0.3 0.2 0.13} {0.2 0.13 0.3}} {
        set other [::ladder::size::size $slower [file join $root tables] $lengths]
        lappend found [dict get $other m1 l_um] [format %.2f [dict get $other m1 current_ma]]
    }
    set found
} -result {0.13 3.75 0.13 3.75 0.13 3.75}

# With the line's R at 85 C, L 0.3 um alone no longer reaches slow_hot's gm
test lengths-each {each other length alone takes more current than the pick, or cannot give the gm} -body {
    set found {}
    foreach length {0.2 0.3} {
        if {[catch {::ladder::size::size $slower [file join $root tables] $length} other]} {
            lappend found [expr {[string match {*cannot give * mS in *mos_ss_85C.csv*} $other] ? "refused" : $other}]
        } else {
            lappend found [format %.2f [dict get $other m1 current_ma]]
        }
    }
    set found
} -result {4.89 refused}

test spiral-widths-order {the least outer width is picked whichever strip width comes first} -body {
    set forward [::ladder::size::spiral_for 494e-12 3 {14 10 12}]
    set backward [::ladder::size::spiral_for 494e-12 3 {12 10 14}]
    set widths {}
    foreach width {10 12 14} {
        lappend widths [format %.1f [dict get [::ladder::size::spiral_for 494e-12 3 $width] dout]]
    }
    list [expr {$forward eq $backward}] [dict get $forward w] $widths
} -result {1 10.0 {91.8 114.9 123.1}}

# Specifications across the ranges either size or are refused for a physical reason
foreach {stages target outcome} {
    2  20  {*cannot give * mS in *}
    2  25  {*no M1 in * gives the gm of the mid-band row with the gate section under 165 fF, the most that a line cutoff of 37.5 GHz allows, and the last M1 tried was refused: *cannot give * mS in *}
    3  10  sized
    4  25  sized
    6  15  sized
    6  40  {*no spiral * which Lm needs to resonate the midpoint at 60.0 GHz}
    8  15  sized
} {
    test sweep-$stages-$target "$stages stages at $target GHz: $outcome" -body {
        set case [dict replace $spec stages $stages bandwidth_ghz $target]
        if {[catch {::ladder::size::size $case [file join $root tables]} other]} {
            set other
        } else {
            list sized [near [dict get $other budgets slow_hot gain_db] 8.5 1e-6] \
                [expr {[dict get $other lines cg_ff] <= [dict get $other targets cg_max_ff]}]
        }
    } -match glob -result [expr {$outcome eq "sized" ? "sized ok 1" : $outcome}]
}

# M1 from the prediction

# Eight stages at 10 GHz, whose widest M1 the formula takes
set eight [::ladder::size::size [dict replace $spec stages 8 bandwidth_ghz 10] [file join $root tables]]
puts "size.test: choosing M1 of eight stages at 10 GHz from the prediction"
set chosen [::ladder::size::predicted $eight [file join $root tables]]

test prediction-fingers {the prediction takes 16 fingers of eight stages at 10 GHz where the formula took 45} -body {
    list [dict get $eight m1 ng] [dict get $chosen m1 ng] [dict get $chosen m1 l_um] [dict get $chosen targets gm_corner] \
        [dict get $chosen targets formula_m1 ng] [expr {[dict get $chosen lines cg_ff] <= 0.97 * [dict get $chosen targets cg_max_ff]}]
} -result {45 16 0.13 slow_hot 45 1}

test prediction-hand {the chosen M1 at each corner's constant-gm current gives a predicted S21 of 8.5 dB at the worst within 0.02 dB} -body {
    # Predict the mid-band S21 of the uncoupled amplifier directly at the
    # budgets' currents, which the constant-gm bias sets from the gm at tt
    package require ladder::predict
    set uncoupled [::ladder::size::provisional $chosen]
    set gains {}
    dict for {corner setting} $::ladder::size::corners {
        set model [::ladder::predict::gain_model $uncoupled [file join $root tables] $setting]
        set gain [::ladder::predict::mid_band_db $model [expr {[dict get $chosen budgets $corner current_ma] * 1e-3}]]
        puts [format "size.test: %s at %.3f mA, predicted S21 %.3f dB" $corner [dict get $chosen budgets $corner current_ma] $gain]
        lappend gains $gain
    }
    set least [tcl::mathfunc::min {*}$gains]
    list [expr {abs($least - 8.5) <= 0.02}] [expr {[lindex $gains 1] == $least}]
} -result {1 1}

test prediction-least {16 fingers cost less current than 15 and 17 and than the formula's 45} -body {
    set tables [::ladder::size::corner_tables [file join $root tables]]
    set costs {}
    foreach count {15 16 17 45} {
        lappend costs [::ladder::size::finger_cost [dict get $chosen spec] $tables [file join $root tables] 0.13 $count]
    }
    puts "size.test: currents at tt of 15, 16, 17 and 45 fingers, [lmap cost $costs {format %.4f [expr {$cost * 1e3}]}] mA"
    lassign $costs fifteen sixteen seventeen widest
    list [expr {$sixteen < $fifteen}] [expr {$sixteen < $seventeen}] [expr {$sixteen < 0.9 * $widest}]
} -result {1 1 1}

test prediction-past-widest {one finger past the formula's widest M1 costs Inf, because its gate section does not hold} -body {
    set tables [::ladder::size::corner_tables [file join $root tables]]
    set folder [file join $root tables]
    list [string is double -strict [::ladder::size::finger_cost [dict get $chosen spec] $tables $folder 0.13 45]] \
        [::ladder::size::finger_cost [dict get $chosen spec] $tables $folder 0.13 46]
} -result {1 Inf}

test prediction-settle-limit {the formula's 45 fingers settle over the gate section's 97% at the prediction's gm, and the chosen 16 under it} -body {
    set tables [::ladder::size::corner_tables [file join $root tables]]
    set target [expr {0.97 * [dict get $chosen targets cg_max_ff] * 1e-15}]
    set found {}
    foreach count {45 16} {
        set settled [::ladder::size::settle [dict get $chosen spec] $tables [file join $root tables] 0.13 $count]
        puts [format "size.test: %d fingers settle at %.1f fF against %.1f fF" $count \
            [expr {[dict get $settled point cg] * 1e15}] [expr {$target * 1e15}]]
        lappend found [expr {[dict get $settled point cg] > $target}]
    }
    set found
} -result {1 0}

test prediction-worst-order {the corner that asks the most gm is kept whichever order the corners come in} -body {
    set found {}
    foreach order {{tt slow_hot fast_cold} {fast_cold slow_hot tt} {fast_cold tt}} {
        set worst [::ladder::size::predicted_gm $chosen [file join $root tables] $order]
        lappend found [dict get $worst corner] [format %.3f [expr {[dict get $worst gm_tt] * 1e3}]]
    }
    list [lindex $found 0] [lindex $found 2] [expr {[lindex $found 1] == [lindex $found 3]}] [lindex $found 4] \
        [expr {[lindex $found 5] < [lindex $found 1]}]
} -result {slow_hot slow_hot 1 tt 1}

test prediction-unknown-corner {a corner that the sizing does not know fails} -body {
    ::ladder::size::predicted_gm $chosen [file join $root tables] nokit
} -returnCodes error -result {size: no corner or crossing nokit, only tt, slow_hot, fast_cold, slow_cold, fast_hot_low, ss_bcs, ff_wcs, slow_cold_high, slow_hot_high}

test prediction-no-m1 {sizes without M1 fail} -body {
    ::ladder::size::predicted [dict remove $eight m1] [file join $root tables]
} -returnCodes error -result {size: the sizes hold no m1}

test prediction-tables-missing {a folder without the tables fails} -body {
    ::ladder::size::predicted $eight [file join $root tests cases]
} -returnCodes error -match glob -result {tables: * is missing}

test prediction-committed {the step's sizes keep the formula's 18 fingers of the committed specification and name the prediction's corner} -body {
    set built [::ladder::check::read_sizes [file join $root build size dist_amp.tcl]]
    list [dict get $built m1 ng] [dict get $built targets formula_m1 ng] [dict get $built targets gm_corner]
} -result {18 18 slow_hot}

test tables-missing {a missing table stops the sizing} -body {
    ::ladder::size::size $spec [file join $root tests cases]
} -returnCodes error -match glob -result {tables: * is missing}

test spiral-impossible {an inductance that no spiral reaches with its Q fails} -body {
    ::ladder::size::spiral_for 20e-9 1
} -returnCodes error -match glob -result {size: no spiral of up to 1 turns gives 20000.0 pH*}

test write-read {the sizes file reads back as the same dictionary} -body {
    set path [file join [temporaryDirectory] sizes.tcl]
    ::ladder::size::write_sizes $path $sizes spec/dist_amp.spec
    package require ladder::check
    set back [::ladder::check::read_sizes $path]
    set found [expr {[dict keys $back] eq [dict keys $sizes]}]
    dict for {key value} $sizes {
        set found [expr {$found && [string equal [dict get $back $key] $value]}]
    }
    set found
} -cleanup {
    file delete [file join [temporaryDirectory] sizes.tcl]
} -result 1

# Budget against the power bench

test power-bench-tt {the tt budget of build/size/dist_amp.tcl lies within 0.3 mW of the power bench on the committed netlists} -body {
    # The budget counts the cells at the current that the bias DC records
    # give for the bias cell as built, the bias cell's recorded draws from
    # VDL and VDD, and the driver's reserve, which the bench does not draw.
    package require ladder::bench
    set built [::ladder::check::read_sizes [file join $root build size dist_amp.tcl]]
    set budget [dict get $built budgets tt power_mw]
    set log [::ladder::bench::run $root power.sp tt [file join [temporaryDirectory] power_tt]]
    if {![regexp -line {^power_mw = (\S+)$} $log -> bench]} {
        error "the power bench gave no power_mw:\n$log"
    }
    puts [format "size.test: power at tt, bench %.3f mW, budget %.3f mW" $bench $budget]
    if {abs($bench - $budget) <= 0.3} {
        return ok
    }
    format "bench %.3f mW against a budget of %.3f mW, %+.3f mW apart" $bench $budget [expr {$bench - $budget}]
} -result ok

file delete -force [file join [temporaryDirectory] specs] [file join [temporaryDirectory] cli]
finish
