# Tests of the transmission-matrix prediction

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::predict
package require ladder::netlist
package require ladder::sparam
namespace import ::ladder::matrix::*

set pi [expr {acos(-1.0)}]
set sizes_path [file join $root build size dist_amp.tcl]
set tables [file join $root tables]

# Matrix of real entries
proc real {rows} {
    lmap row $rows {lmap value $row {list [expr {double($value)}] 0.0}}
}

# Largest difference between two matrices
proc difference {a b} {
    set worst 0.0
    foreach ra $a rb $b {
        foreach ea $ra eb $rb {
            set worst [expr {max($worst, [abs [sub $ea $eb]])}]
        }
    }
    return $worst
}

# Algebra

set a [real {{1 2 0 0} {0 1 3 0} {0 0 1 4} {5 0 0 1}}]
set b [real {{1 0 0 1} {0 2 0 0} {1 0 3 0} {0 0 0 1}}]

test product-ab {A B against a hand-worked product} -body {
    # Row 1 of A B: 1 (1 0 0 1) + 2 (0 2 0 0) = (1 4 0 1), and so on
    difference [product $a $b] [real {{1 4 0 1} {3 2 9 0} {1 0 3 4} {5 0 0 6}}]
} -result 0.0

test product-ba {B A against a hand-worked product, which differs from A B} -body {
    # Row 1 of B A: (1 2 0 0) + (5 0 0 1) = (6 2 0 1), and so on
    difference [product $b $a] [real {{6 2 0 1} {0 2 6 0} {1 2 3 12} {5 0 0 1}}]
} -result 0.0

test product-complex {a complex product against a hand-worked one} -body {
    # (1 + j) (1 - j) = 2 and j j = -1 on the diagonal of a diagonal product
    set x [list [list {1.0 1.0} {0.0 0.0}] [list {0.0 0.0} {0.0 1.0}]]
    set y [list [list {1.0 -1.0} {0.0 0.0}] [list {0.0 0.0} {0.0 1.0}]]
    product $x $y
} -result {{{2.0 0.0} {0.0 0.0}} {{0.0 0.0} {-1.0 0.0}}}

test inverse-hand {the inverse of A against a hand-worked one} -body {
    # det A = 1 - 2 3 4 5 = -119, and the cofactors give the adjugate
    set hand [real {{1 -2 6 -24} {-60 1 -3 12} {20 -40 1 -4} {-5 10 -30 1}}]
    set hand [lmap row $hand {lmap value $row {scale $value [expr {-1.0 / 119}]}}]
    expr {[difference [inverse $a] $hand] < 1e-12}
} -result 1

test inverse-identity {A times its inverse is the identity} -body {
    expr {[difference [product $a [inverse $a]] [identity 4]] < 1e-12}
} -result 1

test solve-singular {a singular system fails} -body {
    solve [real {{1 2} {2 4}}] [list {1.0 0.0} {1.0 0.0}]
} -returnCodes error -result {matrix: the system is singular}

# Lines

test lossless {ideal cells on lossless lines give n gm Z0 / 2 at low frequency} -body {
    # Y21 = gm only, the paper's -gm in its own sign, four stages of 34 mS
    set gm 0.034
    set cg 200e-15
    set line [dict create stages 4 z0 50.0 lg [expr {2500 * $cg}] ld [expr {2500 * $cg}] r 0.0 \
        lg_half [expr {1250 * $cg}] ld_half [expr {1250 * $cg}] r_half 0.0 tap_gate $cg tap_drain $cg k 0.0 k_half 0.0]
    set y [list {{0.0 0.0} {0.0 0.0}} [list [list $gm 0.0] {0.0 0.0}]]
    set omega [expr {2 * $pi * 1e7}]
    lassign [::ladder::predict::network [::ladder::predict::chain $omega $line $y] 50.0] s11 s12 s21 s22
    near [abs $s21] [expr {4 * $gm * 50 / 2}] 0.01
} -result ok

test chain-products {the fast chain equals the product of the element matrices} -body {
    set sizes [::ladder::check::read_sizes $sizes_path]
    set cell [::ladder::predict::cell_values $sizes $tables tt]
    set line [::ladder::predict::line_values $sizes]
    dict set line k 0.03
    dict set line k_half -0.02
    set omega [expr {2 * $pi * 23e9}]
    set y [::ladder::predict::cell_y $omega $cell]
    set fast [::ladder::predict::chain $omega $line $y]
    set full [::ladder::predict::chain_products $omega $line $y]
    expr {[difference $fast $full] < 1e-9 * [abs [lindex $full 0 0]]}
} -result 1

test network-solve {the reduced network solve against a full 4x4 solve} -body {
    set sizes [::ladder::check::read_sizes $sizes_path]
    set cell [::ladder::predict::cell_values $sizes $tables tt]
    set line [::ladder::predict::line_values $sizes]
    set omega [expr {2 * $pi * 15e9}]
    set transfer [::ladder::predict::chain $omega $line [::ladder::predict::cell_y $omega $cell]]

    # Right end VD - 50 ID = 0 and VG - 50 IG = 0, left end RD and a 1 V source behind 50 ohm
    set zero {0.0 0.0}
    set one {1.0 0.0}
    set minus {-50.0 0.0}
    set left_drain [lmap first [lindex $transfer 0] second [lindex $transfer 1] {add $first [scale $second 50.0]}]
    set left_gate [lmap first [lindex $transfer 2] second [lindex $transfer 3] {add $first [scale $second 50.0]}]
    set x [solve [list [list $one $minus $zero $zero] [list $zero $zero $one $minus] $left_drain $left_gate] \
        [list $zero $zero $zero $one]]
    set s21 [scale [lindex $x 0] 2]
    lassign [::ladder::predict::network $transfer 50.0] s11 s12 fast s22
    expr {[abs [sub $s21 $fast]] < 1e-9 * [abs $s21]}
} -result 1

test gm-equation {the cell's Y21 against Gm of the paper's equation (11) at 1 GHz} -body {
    # The paper's Gm carries the opposite sign and leaves out gds
    set sizes [::ladder::check::read_sizes $sizes_path]
    set cell [::ladder::predict::cell_values $sizes $tables tt]
    set omega [expr {2 * $pi * 1e9}]
    set y21 [lindex [::ladder::predict::cell_y $omega $cell] 1 0]
    set gm [scale [::ladder::predict::gm_equivalent $omega $cell] -1]
    set phase [expr {abs(atan2([lindex $y21 1], [lindex $y21 0]) - atan2([lindex $gm 1], [lindex $gm 0])) * 180 / $pi}]
    list [near [abs $y21] [abs $gm] 0.1] [expr {$phase < 5}]
} -result {ok 1}

# Prediction against ngspice

# Simulate the case with Lm and no coupling, and find the widest S21 gap from 1 GHz to 20 GHz
proc agreement {} {
    global sizes_path tables
    set sizes [::ladder::check::read_sizes $sizes_path]
    set folder [file join [temporaryDirectory] agreement]
    file mkdir $folder
    set control {"sp lin 77 1e9 20e9" "set wr_singlescale" "set wr_vecnames" "wrdata s.txt S_1_1 S_2_1 S_1_2 S_2_2"}
    set file [open [file join $folder deck.sp] w]
    puts $file [::ladder::netlist::ideal $sizes $tables tt [dict create lm 1 k 0.0 control $control]]
    close $file
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    exec sh -c "cd '$folder' && PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1"
    set simulated [::ladder::sparam::read_wrdata [file join $folder s.txt] {s11 s21 s12 s22}]
    file delete -force $folder

    set cell [::ladder::predict::cell_values $sizes $tables tt]
    set line [::ladder::predict::line_values $sizes]
    set predicted [::ladder::predict::sweep $line $cell [dict get $simulated freq]]
    set worst 0.0
    foreach a [dict get $simulated s21] b [dict get $predicted s21] {
        set worst [expr {max($worst, abs([::ladder::sparam::db $a] - [::ladder::sparam::db $b]))}]
    }
    return $worst
}
puts "predict.test: running the ideal-line netlist through ngspice"
set gap [agreement]
puts [format "predict.test: the widest S21 gap from 1 GHz to 20 GHz is %.3f dB" $gap]

test ngspice-agreement {the prediction agrees with ngspice within 1.5 dB from 1 GHz to 20 GHz} -body {
    expr {$gap <= 1.5 ? "ok" : "$gap dB apart"}
} -result ok

# Hold the figure that the prediction notes give, 0.16 dB
test ngspice-agreement-documented {the prediction lies within 0.3 dB of ngspice, as documented} -body {
    expr {$gap <= 0.3 ? "ok" : "$gap dB apart"}
} -result ok

test bound-sides {K holds just under the bound and falls just over it} -body {
    set sizes [::ladder::check::read_sizes $sizes_path]
    set cell [::ladder::predict::cell_values $sizes $tables tt]
    set line [::ladder::predict::line_values $sizes]
    set frequencies [::ladder::predict::grid]
    set bound [::ladder::predict::bound $line $cell $frequencies]
    dict set line k [expr {0.95 * $bound}]
    set under [::ladder::sparam::k_min [::ladder::predict::sweep $line $cell $frequencies]]
    dict set line k [expr {1.05 * $bound}]
    set over [::ladder::sparam::k_min [::ladder::predict::sweep $line $cell $frequencies]]
    list [expr {$under >= 1}] [expr {$over < 1}]
} -result {1 1}

test bound-negative {in the negative sense K holds just inside the bound for K 1.2 and falls under 1.2 just past it} -body {
    set sizes [::ladder::check::read_sizes $sizes_path]
    set cell [::ladder::predict::cell_values $sizes $tables tt]
    set line [::ladder::predict::line_values $sizes]
    set frequencies [::ladder::predict::grid]
    set bound [::ladder::predict::bound $line $cell $frequencies -1 1.2]
    set inside [lindex [::ladder::predict::k_least $line $cell $frequencies [expr {0.95 * $bound}]] 0]
    set past [lindex [::ladder::predict::k_least $line $cell $frequencies [expr {1.05 * $bound}]] 0]
    list [expr {$bound < 0}] [expr {$inside >= 1.2}] [expr {$past < 1.2}]
} -result {1 1 1}

test bound-sense {a sense other than 1 or -1 fails} -body {
    set sizes [::ladder::check::read_sizes $sizes_path]
    ::ladder::predict::bound [::ladder::predict::line_values $sizes] \
        [::ladder::predict::cell_values $sizes $tables tt] [::ladder::predict::grid] 0
} -returnCodes error -result {predict: the sense of k is 0, expected 1 or -1}

test bound-slow-hot {the bound is found at slow_hot, where K comes back above 1 at large k} -body {
    set sizes [::ladder::check::read_sizes $sizes_path]
    set cell [::ladder::predict::cell_values $sizes $tables slow_hot]
    set line [::ladder::predict::line_values $sizes]
    set frequencies [::ladder::predict::grid]
    dict set line k 0.99
    set far [::ladder::sparam::k_min [::ladder::predict::sweep $line $cell $frequencies]]
    set bound [::ladder::predict::bound $line $cell $frequencies]
    list [expr {$far >= 1}] [expr {$bound ne "" && $bound < 0.1}]
} -result {1 1}

# Failures

test missing-sizes {a missing sizes file fails} -body {
    ::ladder::predict::main [list -sizes [file join [temporaryDirectory] none.tcl]]
} -returnCodes error -match glob -result {check: *none.tcl cannot be read}

test garbled-sizes {a sizes file without the cell fails} -setup {
    set path [makeFile "# sizes\nspec {z0_ohm 50 stages 4}\nsections {{name s1}}" garbled.tcl]
} -body {
    ::ladder::predict::main [list -sizes $path -out [temporaryDirectory]]
} -cleanup {
    removeFile garbled.tcl
} -returnCodes error -result {predict: the sizes hold no m1}

test missing-table {a missing table fails} -body {
    ::ladder::predict::main [list -sizes $sizes_path -tables [file join $root tests cases] -out [temporaryDirectory]]
} -returnCodes error -match glob -result {tables: *mos_tt_27C.csv is missing}

test unknown-corner {a corner that has no table fails} -body {
    ::ladder::predict::main [list -sizes $sizes_path -corner nokit -out [temporaryDirectory]]
} -returnCodes error -result {predict: no corner nokit, expected one of tt slow_hot fast_cold}

foreach {value outcome} {
    1.2    refused
    1      refused
    0.999  taken
    0      taken
    -0.999 taken
    -1     refused
    NaN    refused
    0x1    refused
    half   refused
} {
    test k-$value "predict -k $value is $outcome" -body {
        set folder [file join [temporaryDirectory] k]
        if {[catch {::ladder::predict::main [list -sizes $sizes_path -k $value -out $folder]} message]} {
            set message
        } else {
            file exists [file join $folder tt_s21.csv]
        }
    } -cleanup {
        file delete -force [file join [temporaryDirectory] k]
    } -output * -match glob -result [expr {$outcome eq "taken" ? 1 : "predict: k = $value must be a decimal number between -1 and 1"}]
}

# Plots

# Read a file whole
proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Points of one curve in a plot, as a list of x y pairs
proc curve_points {text name source} {
    if {![regexp "<polyline class=\"curve\" data-name=\"$name\" data-source=\"$source\"\[^>\]* points=\"(\[^\"\]*)\"" \
            $text -> points]} {
        error "no $name curve of $source in the plot"
    }
    lmap point $points {split $point ,}
}

# Small curves whose K is 2.6, 1 and 5.05, from S12 S21 of 0.2, 1 and 0.1
# S11 and S22 are held at -120 dB rather than zero, which has no value in dB.
proc small_curves {} {
    dict create freq {1e8 1e9 1e10} s11 {{1e-6 0.0} {1e-6 0.0} {1e-6 0.0}} s22 {{1e-6 0.0} {1e-6 0.0} {1e-6 0.0}} \
        s21 {{2.0 0.0} {2.0 0.0} {2.0 0.0}} s12 {{0.1 0.0} {0.5 0.0} {0.05 0.0}}
}

test plot-columns {the plot's columns hold S21 in dB and Rollett K} -body {
    set columns [::ladder::predict::plot_columns [small_curves]]
    list [near [lindex [dict get $columns s21_db] 0] [expr {20 * log10(2)}] 1e-9] \
        {*}[lmap found [dict get $columns k] wanted {2.6 1.0 5.05} {near $found $wanted 1e-9}]
} -result {ok ok ok ok}

test plot-k-curve {the plot draws K on its own axis, through the K = 1 line where K is 1} -setup {
    set path [file join [temporaryDirectory] small.svg]
    file delete $path
} -body {
    puts "predict.test: writing $path"
    ::ladder::predict::write_svg $path [list prediction [::ladder::predict::plot_columns [small_curves]]] "small curves"
    set text [slurp $path]
    set points [curve_points $text k prediction]
    regexp {<g class="axis-k">.*?</g>} $text axis
    regexp {<line class="k-one" x1="[^"]*" y1="([^"]*)"} $axis -> unity
    regexp {<rect x="[^"]*" y="([^"]*)" width="[^"]*" height="([^"]*)"} $axis -> axis_top axis_height
    set inside 1
    foreach point $points {
        set y [lindex $point 1]
        set inside [expr {$inside && $y >= $axis_top && $y <= $axis_top + $axis_height}]
    }
    list [llength $points] [string match {*>Rollett K<*} $axis] [expr {abs([lindex $points 1 1] - $unity) < 0.05}] \
        [expr {[lindex $points 2 1] < $unity && [lindex $points 0 1] < $unity}] $inside \
        [llength [curve_points $text s21_db prediction]] [string match {*>K</text>*} $text]
} -cleanup {
    file delete $path
} -result {3 1 1 1 1 3 1}

test plot-two-sources {the trend study's plot names both sources in its legend and dashes one} -setup {
    set path [file join [temporaryDirectory] sources.svg]
    file delete $path
} -body {
    set columns [::ladder::predict::plot_columns [small_curves]]
    ::ladder::predict::write_svg $path [list ngspice $columns prediction $columns] "two sources" s21_db
    set text [slurp $path]
    set legend {}
    foreach label {"S21 ngspice" "K ngspice" "S21 prediction" "K prediction"} {
        lappend legend [string match "*>$label</text>*" $text]
    }
    regexp {data-name="k" data-source="ngspice"[^>]*>} $text solid
    regexp {data-name="k" data-source="prediction"[^>]*>} $text dashed
    list {*}$legend [string match *dasharray* $solid] [string match *dasharray* $dashed] \
        [regexp {data-name="s11_db"} $text]
} -cleanup {
    file delete $path
} -result {1 1 1 1 0 1 0}

test plot-predict {the predict step's plot holds K at every grid point} -body {
    set folder [file join [temporaryDirectory] plot]
    puts "predict.test: running predict into $folder"
    ::ladder::predict::main [list -sizes $sizes_path -tables $tables -corner tt -out $folder]
    set text [slurp [file join $folder tt_s21.svg]]
    list [llength [curve_points $text k prediction]] [llength [::ladder::predict::grid]] \
        [regexp {<g class="axis-k">} $text] [regexp {<line class="k-one"} $text]
} -cleanup {
    file delete -force [file join [temporaryDirectory] plot]
} -result {277 277 1 1}

test plot-missing-k {a plot without a K column fails and writes nothing} -setup {
    set path [file join [temporaryDirectory] missing.svg]
    file delete $path
} -body {
    set columns [dict remove [::ladder::predict::plot_columns [small_curves]] k]
    list [catch {::ladder::predict::write_svg $path [list prediction $columns] "no K"} message] $message [file exists $path]
} -match glob -result {1 {predict: the prediction curves have no k column, so *missing.svg cannot be drawn} 0}

test plot-garbled-k {a plot whose K column is not numbers fails and writes nothing} -setup {
    set path [file join [temporaryDirectory] garbled.svg]
    file delete $path
} -body {
    set columns [::ladder::predict::plot_columns [small_curves]]
    dict set columns k {2.6 nan 5.05}
    list [catch {::ladder::predict::write_svg $path [list prediction $columns] "garbled K"} message] $message [file exists $path]
} -result {1 {predict: the prediction column k holds nan, which is not a number} 0}

test plot-short-k {a K column shorter than the frequencies fails} -body {
    set columns [::ladder::predict::plot_columns [small_curves]]
    dict set columns k {2.6 1.0}
    ::ladder::predict::write_svg [file join [temporaryDirectory] short.svg] [list prediction $columns] "short K"
} -returnCodes error -result {predict: the prediction column k holds 2 points and freq_hz holds 3}

test plot-no-s12 {curves without S12 cannot give K and fail} -body {
    ::ladder::predict::plot_columns [dict remove [small_curves] s12]
} -returnCodes error -result {sparam: the curves have no s12}

finish
