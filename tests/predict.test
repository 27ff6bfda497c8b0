# Tests of the transmission-matrix prediction

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::predict
package require ladder::netlist
package require ladder::sparam
namespace import ::ladder::matrix::*

set pi [expr {acos(-1.0)}]
set sizes_path [file join $root build size dist_amp.tcl]
set tables [file join $root tables]

# Size eight stages at 10 GHz while the other cases run, because it takes about a minute
# The run is kept for sweep.test, which sizes the same specification.
set far_spec [file join $root tests cases sweep stages8_10ghz.spec]
set far_folder [sizing_folder $far_spec]
set far_path [file join $far_folder dist_amp.tcl]
if {[kept_sizing $far_folder] ne ""} {
    puts "predict.test: eight stages at 10 GHz taken from the shared sizing in $far_folder"
    set far_pipe ""
} else {
    puts "predict.test: sizing eight stages at 10 GHz into $far_path"
    set far_pipe [open |[concat [sizing_command $far_spec $far_folder] [list 2>@1]] r]
}

# Wait for that sizing and give its sizes file
proc far_sizes {} {
    global far_pipe far_path far_folder
    if {$far_pipe ne ""} {
        puts "predict.test: waiting for the sizing of eight stages at 10 GHz"
        set log [read $far_pipe]
        set pipe $far_pipe
        set far_pipe ""
        catch {close $pipe} message options
        keep_sizing $far_folder $log $options
        set ended 1
    }
    set kept [kept_sizing $far_folder]
    if {$kept eq ""} {
        error "predict.test: the sizing of eight stages at 10 GHz was ended by a signal"
    }
    lassign $kept code log
    if {$code != 0} {
        error "predict.test: the sizing of eight stages at 10 GHz stopped: [lindex [split [string trim $log] "\n"] end]"
    }
    if {[info exists ended]} {
        puts "predict.test: sized eight stages at 10 GHz"
    }
    return $far_path
}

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
    set back [::ladder::predict::chain $omega $line $y 1 [::ladder::predict::ends 50.0]]
    lassign [::ladder::predict::network [::ladder::predict::chain $omega $line $y] $back 50.0] s11 s12 s21 s22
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
    set y [::ladder::predict::cell_y $omega $cell]
    set transfer [::ladder::predict::chain $omega $line $y]
    set back [::ladder::predict::chain $omega $line $y 1 [::ladder::predict::ends 50.0]]

    # Right end VD - 50 ID = 0 and VG - 50 IG = 0, left end RD and a 1 V source behind 50 ohm
    set zero {0.0 0.0}
    set one {1.0 0.0}
    set minus {-50.0 0.0}
    set left_drain [lmap first [lindex $transfer 0] second [lindex $transfer 1] {add $first [scale $second 50.0]}]
    set left_gate [lmap first [lindex $transfer 2] second [lindex $transfer 3] {add $first [scale $second 50.0]}]
    set x [solve [list [list $one $minus $zero $zero] [list $zero $zero $one $minus] $left_drain $left_gate] \
        [list $zero $zero $zero $one]]
    set s21 [scale [lindex $x 0] 2]
    lassign [::ladder::predict::network $transfer $back 50.0] s11 s12 fast s22
    expr {[abs [sub $s21 $fast]] < 1e-9 * [abs $s21]}
} -result 1

# S12 from the inverse chain

# S12 of a full 4x4 solve of the output's drive, the left end's VG taken as T row 3 times the right-end state
proc product_s12 {transfer z0} {
    set zero {0.0 0.0}
    set one {1.0 0.0}
    set minus [list [expr {-$z0}] 0.0]
    set left_drain [lmap first [lindex $transfer 0] second [lindex $transfer 1] {add $first [scale $second $z0]}]
    set left_gate [lmap first [lindex $transfer 2] second [lindex $transfer 3] {add $first [scale $second $z0]}]
    set x [solve [list [list $one $minus $zero $zero] [list $zero $zero $one $minus] $left_drain $left_gate] \
        [list $one $zero $zero $zero]]
    set vg $zero
    foreach element [lindex $transfer 2] value $x {
        set vg [add $vg [mul $element $value]]
    }
    return [scale $vg 2]
}

# S parameters of the ideal-line chain's circuit by a nodal solve, {S11 S12 S21 S22}
# The unknowns are the voltages of the gate nodes g0 to gN+1 and the drain
# nodes d0 to dN+1, then the gate and drain currents of every section.
proc ideal_nodal {line y omega} {
    dict with line {}
    set nodes [expr {2 * ($stages + 2)}]
    set size [expr {$nodes + 2 * ($stages + 1)}]
    set a [lrepeat $size [lrepeat $size {0.0 0.0}]]
    set stamp {{row column value} {
        upvar 1 a a
        lset a $row $column [add [lindex $a $row $column] $value]
    }}
    set drain [expr {$stages + 2}]

    # Cells with their taps
    lassign [lindex $y 0] y11 y12
    lassign [lindex $y 1] y21 y22
    set y11 [add $y11 [list 0.0 [expr {$omega * $tap_gate}]]]
    set y22 [add $y22 [list 0.0 [expr {$omega * $tap_drain}]]]
    for {set index 1} {$index <= $stages} {incr index} {
        set d [expr {$drain + $index}]
        apply $stamp $index $index $y11
        apply $stamp $index $d $y12
        apply $stamp $d $index $y21
        apply $stamp $d $d $y22
    }

    # RD, RG and the ports, each Z0 to ground
    set conductance [list [expr {1.0 / $z0}] 0.0]
    set output [expr {$drain + $stages + 1}]
    foreach node [list 0 $drain [expr {$stages + 1}] $output] {
        apply $stamp $node $node $conductance
    }

    # Sections from node s to s + 1, the half sections at both ends
    for {set section 0} {$section <= $stages} {incr section} {
        if {$section == 0 || $section == $stages} {
            set parts [list $r_half $lg_half $ld_half $k_half]
        } else {
            set parts [list $r $lg $ld $k]
        }
        lassign $parts resistance gate_l drain_l coupling
        set zm [list 0.0 [expr {$omega * $coupling * sqrt($gate_l * $drain_l)}]]
        set gate [expr {$nodes + 2 * $section}]
        foreach branch [list $gate [expr {$gate + 1}]] other [list [expr {$gate + 1}] $gate] \
                from [list $section [expr {$drain + $section}]] inductance [list $gate_l $drain_l] {
            apply $stamp $from $branch {1.0 0.0}
            apply $stamp [expr {$from + 1}] $branch {-1.0 0.0}
            apply $stamp $branch $from {1.0 0.0}
            apply $stamp $branch [expr {$from + 1}] {-1.0 0.0}
            apply $stamp $branch $branch [list [expr {-$resistance}] [expr {-$omega * $inductance}]]
            apply $stamp $branch $other [scale $zm -1]
        }
    }

    # Drive each port with 1 V behind Z0
    set found {}
    foreach port [list 0 $output] {
        set b [lrepeat $size {0.0 0.0}]
        lset b $port $conductance
        set v [solve $a $b]
        lappend found [lindex $v 0] [lindex $v $output]
    }
    lassign $found in_gate in_drain out_gate out_drain
    list [sub [scale $in_gate 2] {1.0 0.0}] [scale $out_gate 2] [scale $in_drain 2] [sub [scale $out_drain 2] {1.0 0.0}]
}

# S parameters of the ideal-line chain at one frequency
proc chain_point {line cell frequency} {
    set omega [expr {2 * acos(-1.0) * $frequency}]
    set y [::ladder::predict::cell_y $omega $cell]
    set transfer [::ladder::predict::chain $omega $line $y]
    set back [::ladder::predict::chain $omega $line $y 1 [::ladder::predict::ends [dict get $line z0]]]
    list $transfer [::ladder::predict::network $transfer $back [dict get $line z0]] [ideal_nodal $line $y $omega]
}

test inverse-chain {T times the inverse chain is the identity, with both couplings} -body {
    set sizes [::ladder::check::read_sizes $sizes_path]
    set cell [::ladder::predict::cell_values $sizes $tables tt]
    set line [::ladder::predict::line_values $sizes]
    dict set line k 0.03
    dict set line k_half -0.02
    set omega [expr {2 * $pi * 23e9}]
    set y [::ladder::predict::cell_y $omega $cell]
    set transfer [::ladder::predict::chain $omega $line $y]
    set inverse [::ladder::predict::chain $omega $line $y 1]
    list [expr {[difference [product $transfer $inverse] [identity 4]] < 1e-12}] \
        [expr {[difference [product $inverse $transfer] [identity 4]] < 1e-12}]
} -result {1 1}

test inverse-states {the inverse chain of the left-end states is the inverse times those states} -body {
    set sizes [::ladder::check::read_sizes $sizes_path]
    set cell [::ladder::predict::cell_values $sizes $tables fast_cold]
    set line [::ladder::predict::line_values $sizes]
    set omega [expr {2 * $pi * 41e9}]
    set y [::ladder::predict::cell_y $omega $cell]
    set inverse [::ladder::predict::chain $omega $line $y 1]
    set back [::ladder::predict::chain $omega $line $y 1 [::ladder::predict::ends 50.0]]
    set worst 0.0
    foreach state [::ladder::predict::ends 50.0] column {0 1} {
        for {set i 0} {$i < 4} {incr i} {
            set sum {0.0 0.0}
            foreach element [lindex $inverse $i] value $state {
                set sum [add $sum [mul $element $value]]
            }
            set worst [expr {max($worst, [abs [sub $sum [lindex $back $i $column]]] / [abs $sum])}]
        }
    }
    expr {$worst < 1e-12}
} -result 1

# The two forms part only where T grows, so in band they must agree to rounding
test s12-in-band {S12 from the inverse chain equals the 4x4 solve's from 1 GHz to 25 GHz at every corner} -body {
    set sizes [::ladder::check::read_sizes $sizes_path]
    set line [::ladder::predict::line_values $sizes]
    set worst 0.0
    foreach corner {tt slow_hot fast_cold} {
        set cell [::ladder::predict::cell_values $sizes $tables $corner]
        foreach frequency {1e9 5e9 10e9 15e9 20e9 25e9} {
            lassign [chain_point $line $cell $frequency] transfer found
            set product [product_s12 $transfer 50.0]
            set worst [expr {max($worst, [abs [sub [lindex $found 1] $product]] / [abs $product])}]
        }
    }
    puts [format "predict.test: S12 of the two forms at most %.1e apart in band" $worst]
    expr {$worst < 1e-12}
} -result 1

test nodal-in-band {the ideal-line chain gives the S parameters of a nodal solve of its circuit at 5 GHz} -body {
    set sizes [::ladder::check::read_sizes $sizes_path]
    set line [::ladder::predict::line_values $sizes]
    set cell [::ladder::predict::cell_values $sizes $tables tt]
    lassign [chain_point $line $cell 5e9] transfer found nodal
    lmap a $found b $nodal {expr {[abs [sub $a $b]] < 1e-12 * [abs $b]}}
} -result {1 1 1 1}

# Stretch the committed lines to eight stages, where T grows past 1e8 at 60 GHz
test s12-far {eight stages at 60 GHz give the nodal solve's S12, which the 4x4 solve misses by far} -body {
    set sizes [::ladder::check::read_sizes $sizes_path]
    dict set sizes spec stages 8
    set line [::ladder::predict::line_values $sizes]
    set cell [::ladder::predict::cell_values $sizes $tables fast_cold]
    lassign [chain_point $line $cell 60e9] transfer found nodal
    set product [product_s12 $transfer 50.0]
    set gap [expr {[abs [sub [lindex $found 1] [lindex $nodal 1]]] / [abs [lindex $nodal 1]]}]
    set miss [expr {[abs [sub $product [lindex $nodal 1]]] / [abs [lindex $nodal 1]]}]
    puts [format "predict.test: |T| %.1e, S12 %.3e by the nodal solve, %.1e apart from the chain's and %.1e from the 4x4 solve's" \
        [abs [lindex $transfer 0 0]] [abs [lindex $nodal 1]] $gap $miss]
    list [expr {$gap < 1e-3}] [expr {$miss > 1}]
} -result {1 1}

test network-singular {an inverse chain that leaves the output's drive singular fails} -body {
    set zero [lrepeat 4 [lrepeat 2 {0.0 0.0}]]
    ::ladder::predict::network [identity 4] $zero 50.0
} -returnCodes error -result {matrix: division by zero}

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

test line-values-temperature {the lines and Lm take their R at the corner's temperature, more at 85 C and less at -40 C} -body {
    set sizes [::ladder::check::read_sizes $sizes_path]
    set found {}
    foreach corner {fast_cold tt slow_hot} temperature {-40 27 85} {
        set line [::ladder::predict::line_values $sizes $temperature]
        set cell [::ladder::predict::cell_values $sizes $tables $corner]
        foreach key {spiral half_spiral} name {r r_half} {
            set spiral [dict get $sizes lines $key]
            lappend found [near [dict get $line $name] [::ladder::inductor::resistance [dict get $spiral w_um] \
                [dict get $spiral s_um] [dict get $spiral d_um] [dict get $spiral nr_r] $temperature] 1e-12]
        }
        set lm [dict get $sizes lm spiral]
        lappend found [near [dict get $cell rm] [::ladder::inductor::resistance [dict get $lm w_um] [dict get $lm s_um] \
            [dict get $lm d_um] [dict get $lm nr_r] $temperature] 1e-12]
        lappend resistances [dict get $line r]
    }
    lassign $resistances cold typical hot
    list [lsort -unique $found] [expr {$cold < $typical && $typical < $hot}]
} -result {ok 1}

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
    set line [::ladder::predict::line_values $sizes 85]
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

test bound-kept {a bound of the amplifier is kept by its inputs, the values' own mutual inductances left out} -body {
    set sizes [::ladder::check::read_sizes $sizes_path]
    set values [::ladder::predict::amplifier_values $sizes $tables tt]
    set stations [::ladder::predict::stations $values {25e9 30e9 31.5e9 35e9}]
    set ::ladder::predict::found_bounds [dict create]
    set first [::ladder::predict::amplifier_bound $sizes $values $stations 1 1.0]
    set other [::ladder::predict::amplifier_values $sizes $tables tt 0.5]
    set again [::ladder::predict::amplifier_bound $sizes $other $stations 1 1.0]
    set kept [dict size $::ladder::predict::found_bounds]
    set tighter [::ladder::predict::amplifier_bound $sizes $values $stations 1 1.2]
    set wider [::ladder::predict::amplifier_bound $sizes $values [lrange $stations 0 1] 1 1.0]
    set ::ladder::predict::found_bounds [dict create]
    set fresh [::ladder::predict::amplifier_bound $sizes $values $stations 1 1.0]
    list $kept [expr {$again eq $first}] [expr {$fresh eq $first}] [expr {$tighter < $first}] [expr {$wider ne $first}]
} -result {1 1 1 1 1}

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
} -match glob -result {1 {predict: the prediction curves have no k column, so the plot 'no K' cannot be drawn} 0}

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

# The amplifier as netlisted

test cell-h-folds {the cell without Lm, its gate grounded and Lm put back, is cell_y} -body {
    set sizes [::ladder::check::read_sizes $sizes_path]
    set cell [::ladder::predict::cell_values $sizes $tables tt]
    dict set cell r_gate 1e-12
    dict set cell c_gate 1e-9
    set found {}
    foreach frequency {1e9 30e9} {
        set omega [expr {2 * $pi * $frequency}]
        set zm [list [dict get $cell rm] [expr {$omega * [dict get $cell lm]}]]
        lassign [::ladder::predict::cell_h $omega $cell] h0 h1 h2

        # Im = (H20 VG + H21 VD) / (Zm - H22), so Y = H + H(:,2) H(2,:) / (Zm - H22)
        set denominator [sub $zm [lindex $h2 2]]
        set folded {}
        foreach row [list $h0 $h1] {
            lappend folded [lmap j {0 1} {add [lindex $row $j] [div [mul [lindex $row 2] [lindex $h2 $j]] $denominator]}]
        }
        set y [::ladder::predict::cell_y $omega $cell]
        lappend found [expr {[difference $folded $y] < 1e-6 * [abs [lindex $y 1 0]]}]
    }
    set found
} -result {1 1}

# Full nodal solve of the amplifier's values at one frequency, {S11 S12 S21 S22}
# Every node and every spiral's current is an unknown, the cells are stamped
# node by node, and each port in turn is a Norton source behind its capacitor.
# Lm's own capacitance is already in the cell's c_x and c_y.
proc nodal {values frequency} {
    set omega [expr {2 * acos(-1.0) * $frequency}]
    dict with values {}
    set nodes {}
    for {set index 0} {$index <= $stages + 1} {incr index} {
        lappend nodes g$index d$index
    }
    for {set index 1} {$index <= $stages} {incr index} {
        lappend nodes x$index y$index z$index
    }
    set branches {}
    for {set index 0} {$index <= $stages} {incr index} {
        lassign [lindex $sections $index] gate drain
        lappend branches [list $gate g$index g[expr {$index + 1}] [dict get $spirals $gate]] \
            [list $drain d$index d[expr {$index + 1}] [dict get $spirals $drain]]
    }
    for {set index 1} {$index <= $stages} {incr index} {
        lappend branches [list lm$index y$index x$index [dict get $spirals lm]]
    }
    set size [expr {[llength $nodes] + [llength $branches]}]
    set a [lrepeat $size [lrepeat $size {0.0 0.0}]]
    set at {{name} {upvar nodes nodes; lsearch -exact $nodes $name}}
    set stamp {{row column value} {
        upvar a a
        lset a $row $column [::ladder::matrix::add [lindex $a $row $column] $value]
    }}
    set between {{first second value} {
        upvar a a stamp stamp
        apply $stamp $first $first $value
        if {$second ne ""} {
            apply $stamp $second $second $value
            apply $stamp $first $second [::ladder::matrix::scale $value -1]
            apply $stamp $second $first [::ladder::matrix::scale $value -1]
        }
    }}
    set jw {{omega value} {list 0.0 [expr {$omega * $value}]}}

    # Spirals: their capacitance, their branch rows and the couplings
    set offset [llength $nodes]
    set row $offset
    foreach branch $branches {
        lassign $branch name from to parts
        if {![string match lm* $name]} {
            foreach node [list $from $to] {
                apply $between [apply $at $node] "" [apply $jw $omega [expr {[dict get $parts c] / 2}]]
            }
        }
        apply $stamp [apply $at $from] $row {1.0 0.0}
        apply $stamp [apply $at $to] $row {-1.0 0.0}
        apply $stamp $row [apply $at $from] {1.0 0.0}
        apply $stamp $row [apply $at $to] {-1.0 0.0}
        apply $stamp $row $row [::ladder::matrix::scale [::ladder::predict::spiral_impedance $parts $frequency] -1]
        incr row
    }
    set names [lmap branch $branches {lindex $branch 0}]
    foreach mutual $mutuals {
        lassign $mutual first second henries
        set one [expr {$offset + [lsearch -exact $names $first]}]
        set two [expr {$offset + [lsearch -exact $names $second]}]
        apply $stamp $one $two [list 0.0 [expr {-$omega * $henries}]]
        apply $stamp $two $one [list 0.0 [expr {-$omega * $henries}]]
    }

    # Pads, ends and ports
    set inverse {{z} {::ladder::matrix::div {1.0 0.0} $z}}
    for {set index 1} {$index <= $stages} {incr index} {
        apply $between [apply $at d$index] "" [apply $inverse [::ladder::predict::mim_impedance $omega $pad]]
    }
    set din [apply $at d0]
    apply $between $din "" [list [expr {1.0 / $rd}] 0.0]
    apply $between $din "" [apply $inverse [::ladder::predict::spiral_impedance [dict get $spirals lch] $frequency]]
    apply $between $din "" [apply $jw $omega [expr {[dict get $spirals lch c] / 2}]]
    apply $between [apply $at g[expr {$stages + 1}]] "" \
        [apply $inverse [::ladder::matrix::add [list $rg 0.0] [::ladder::predict::mim_impedance $omega $cgb]]]
    set zin [::ladder::matrix::add [list $z0 0.0] [::ladder::predict::mim_impedance $omega $cin]]
    set zout [::ladder::matrix::add [list $z0 0.0] [::ladder::predict::mim_impedance $omega $cout]]
    set input [apply $at g0]
    set output [apply $at d[expr {$stages + 1}]]
    apply $between $input "" [apply $inverse $zin]
    apply $between $output "" [apply $inverse $zout]

    # Cells, stamped node by node
    dict with cell {}
    set cgs2 [expr {$cgg2 - $cgd2}]
    for {set index 1} {$index <= $stages} {incr index} {
        lassign [lmap name [list g$index d$index x$index y$index z$index] {apply $at $name}] g d x y z
        apply $between $g "" [apply $jw $omega [expr {$cgg1 - $cgd1}]]
        apply $between $g $x [apply $jw $omega $cgd1]
        apply $stamp $x $g [list $gm1 [expr {-$omega * ($cdg1 - $cgd1)}]]
        apply $between $x "" [list $gds1 [expr {$omega * ($cdd1 - $cgd1 + $c_x)}]]
        apply $between $y "" [apply $jw $omega $c_y]
        apply $between $y $z [apply $jw $omega $cgs2]
        apply $between $d $z [apply $jw $omega $cgd2]
        apply $between $d "" [apply $jw $omega [expr {$cdd2 - $cgd2}]]
        apply $between $d $y [list $gds2 0.0]
        foreach node [list $d $y] sign {1 -1} {
            apply $stamp $node $z [list [expr {$sign * $gm2}] 0.0]
            apply $stamp $node $y [list [expr {-$sign * $gm2}] 0.0]
        }
        apply $between $z "" [apply $inverse [::ladder::predict::mim_impedance $omega $c_gate]]
        apply $between $z "" [list [expr {1.0 / $r_gate}] 0.0]
    }

    # Drive the input, then the output, with 1 V behind Z0 and the capacitor
    set sides {}
    foreach node [list $input $output] z [list $zin $zout] {
        set side [lrepeat $size {0.0 0.0}]
        lset side $node [apply $inverse $z]
        lappend sides $side
    }
    set solutions [::ladder::matrix::solve_rows [lmap row $a {concat {*}$row}] $sides]

    # Read the wave at each port from its node voltage
    set found {}
    foreach solution $solutions driven [list $input $output] {
        foreach node [list $input $output] z [list $zin $zout] {
            set v [lrange $solution [expr {2 * $node}] [expr {2 * $node + 1}]]
            if {$node == $driven} {
                set current [::ladder::matrix::div [::ladder::matrix::sub {1.0 0.0} $v] $z]
                dict set found $driven,$node [::ladder::matrix::sub [::ladder::matrix::scale \
                    [::ladder::matrix::sub {1.0 0.0} [::ladder::matrix::scale $current $z0]] 2] {1.0 0.0}]
            } else {
                dict set found $driven,$node [::ladder::matrix::scale \
                    [::ladder::matrix::div [::ladder::matrix::scale $v $z0] $z] 2]
            }
        }
    }
    return [list [dict get $found $input,$input] [dict get $found $output,$input] \
        [dict get $found $input,$output] [dict get $found $output,$output]]
}

# Largest difference of each of the chain's S parameters from the nodal solve's
# S11, S21 and S22 are taken against |S21|, and S12 against its own size,
# because it lies 26 dB to 70 dB below S21 at the frequencies held.
proc nodal_gaps {values frequencies} {
    set curves [::ladder::predict::amplifier_sweep $values $frequencies]
    set gaps [dict create s11 0.0 s12 0.0 s21 0.0 s22 0.0]
    set index 0
    foreach frequency $frequencies {
        lassign [nodal $values $frequency] n11 n12 n21 n22
        foreach name {s11 s12 s21 s22} wanted [list $n11 $n12 $n21 $n22] scale [list $n21 $n12 $n21 $n21] {
            set found [lindex [dict get $curves $name] $index]
            dict set gaps $name [expr {max([dict get $gaps $name], [abs [sub $found $wanted]] / [abs $scale])}]
        }
        incr index
    }
    return $gaps
}

# Gaps as the suite prints them
proc gap_text {gaps} {
    join [lmap {name gap} $gaps {format "%s %.1e" [string toupper $name] $gap}] ", "
}

test amplifier-nodal {the chain with every coupling card gives the four S parameters of a full nodal solve} -body {
    set values [::ladder::predict::amplifier_values [::ladder::check::read_sizes $sizes_path] $tables tt]
    puts "predict.test: solving the amplifier node by node"
    set gaps [nodal_gaps $values {1e8 7e9 23e9 41e9}]
    puts "predict.test: the chain's gaps from the nodal solve are [gap_text $gaps]"
    lmap {name gap} $gaps {expr {$gap < 1e-9}}
} -result {1 1 1 1}

test amplifier-nodal-planted {couplings across sections and between two Lm, which need unknowns of their own, match the nodal solve} -body {
    set values [::ladder::predict::amplifier_values [::ladder::check::read_sizes $sizes_path] $tables fast_cold]
    dict lappend values mutuals {lg1 ld2 2e-11} {lgh1 lg3 -3e-11} {lm1 lm2 1.5e-11} {ldh2 ld1 1e-11}
    set layout [::ladder::predict::layout $values]
    set lm {lm1 lm2 lm3 lm4}
    list [lsort [dict keys [dict remove [dict get $layout unknowns] {*}$lm]]] \
        [lsort [dict keys [dict remove [dict get $layout rightward unknowns] {*}$lm]]] \
        [lmap {name gap} [nodal_gaps $values {3e9 29e9}] {expr {$gap < 1e-9}}]
} -result {{ld1 lg1 lgh1} {ld2 ldh2 lg3} {1 1 1 1}}

# Far above the band the leftward walk's vectors grow by orders of magnitude,
# so a left-end IG read as their product with the solution is rounding noise,
# 2e4 times the nodal solve's S12 at 45 GHz
test amplifier-far {eight stages at 10 GHz give the nodal solve's four S parameters at 45 GHz and 60 GHz and fast_cold} -body {
    set values [::ladder::predict::amplifier_values [::ladder::check::read_sizes [far_sizes]] $tables fast_cold]
    set frequencies {45e9 45.001e9 60e9}
    set curves [::ladder::predict::amplifier_sweep $values $frequencies]
    set gaps {}
    set index 0
    foreach frequency $frequencies {
        set line [format "predict.test: %g GHz, chain against nodal solve," [expr {$frequency / 1e9}]]
        foreach name {s11 s12 s21 s22} wanted [nodal $values $frequency] {
            set found [lindex [dict get $curves $name] $index]
            set gap [expr {[abs [sub $found $wanted]] / [abs $wanted]}]
            append line [format " %s %.4e %.4e (%.1e)" [string toupper $name] [abs $found] [abs $wanted] $gap]
            lappend gaps [expr {$gap < 1e-3}]
        }
        puts $line
        incr index
    }
    set gaps
} -result [lrepeat 12 1]

test amplifier-walk-direction {a walk that runs neither leftward nor rightward fails} -body {
    set values [::ladder::predict::amplifier_values [::ladder::check::read_sizes $sizes_path] $tables tt]
    set layout [::ladder::predict::layout $values]
    set station [lindex [::ladder::predict::stations $values {1e9}] 0]
    set count [dict get $layout count]
    ::ladder::predict::walk $values [dict get $layout unknowns] $count [dict get $layout partners] $station upward \
        [lmap index {0 1 2 3} {::ladder::predict::unit $count $index}]
} -returnCodes error -result {predict: the walk runs upward, expected leftward or rightward}

foreach {case key wanted} {
    leftward    count               {predict: the chain has 9 unknowns and 8 conditions}
    rightward   {rightward count}   {predict: the chain from the left end has 7 unknowns and 6 conditions}
} {
    test amplifier-count-$case "a $case walk with one unknown too many fails" -body {
        set values [::ladder::predict::amplifier_values [::ladder::check::read_sizes $sizes_path] $tables tt]
        set layout [::ladder::predict::layout $values]
        dict set layout {*}$key [expr {[dict get $layout {*}$key] + 1}]
        ::ladder::predict::amplifier_point $values $layout [lindex [::ladder::predict::stations $values {1e9}] 0]
    } -returnCodes error -result $wanted
}

test amplifier-unknown-spiral {a coupling card that names no spiral of the chain fails} -body {
    set values [::ladder::predict::amplifier_values [::ladder::check::read_sizes $sizes_path] $tables tt]
    dict lappend values mutuals {lg1 lch 1e-11}
    ::ladder::predict::amplifier_sweep $values {1e9}
} -returnCodes error -result {predict: the coupling of lg1 and lch names lch, which the chain does not hold}

# Instances of a SPICE file whose model is given, as {name {parameter value ...}}
proc instances {path model} {
    set found {}
    foreach line [split [slurp $path] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lsearch -exact $words $model] < 0} {
            continue
        }
        set parameters {}
        foreach word $words {
            if {[regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
                lappend parameters $key $value
            }
        }
        lappend found [string tolower [string range [lindex $words 0] 1 end]] $parameters
    }
    return $found
}

test amplifier-reads-netlist {the prediction takes the spirals, capacitors, resistors and K cards of the netlist} -body {
    set values [::ladder::predict::amplifier_values [::ladder::check::read_sizes $sizes_path] $tables tt]
    set spirals [dict merge [instances [file join $root netlist dist_amp.spice] inductor2] \
        [instances [file join $root netlist gain_cell.spice] inductor2]]
    set bad {}

    # Every spiral of the netlist, by its own capacitance and series inductance
    dict for {name parameters} $spirals {
        set geometry [lmap key {w s d} {expr {[dict get $parameters $key] * 1e6}}]
        lappend geometry [dict get $parameters nr_r]
        set ours [dict get $values spirals $name]
        if {[near [dict get $ours c] [::ladder::inductor::capacitance {*}$geometry] 1e-9] ne "ok" || \
                [near [dict get $ours ls] [::ladder::inductor::series_inductance {*}$geometry] 1e-9] ne "ok"} {
            lappend bad $name
        }
        dict set inductance $name [::ladder::inductor::series_inductance {*}$geometry]
    }

    # Every K card, as a mutual inductance of the models' series inductors
    set cards 0
    foreach line [split [slurp [file join $root models dist_amp_k.spice]] "\n"] {
        if {![regexp {^k\S+ l\.xdut\.(\S+)\.l1 l\.xdut\.(\S+)\.l1 (\S+)$} $line -> first second k]} {
            continue
        }
        incr cards
        set pair [lmap name [list $first $second] {string range [regsub {^xcell([0-9]+)\.xlm$} $name {xlm\1}] 1 end}]
        set henries [expr {$k * sqrt([dict get $inductance [regsub {^lm[0-9]+$} [lindex $pair 0] lm]] \
            * [dict get $inductance [regsub {^lm[0-9]+$} [lindex $pair 1] lm]])}]
        set match [lsearch -inline -index 0 [lsearch -all -inline -index 1 [dict get $values mutuals] [lindex $pair 1]] [lindex $pair 0]]
        if {$match eq "" || [near [lindex $match 2] $henries 1e-4] ne "ok"} {
            lappend bad $pair
        }
    }

    # The port and bypass capacitors and the two rppd at tt
    set caps [instances [file join $root netlist dist_amp.spice] cap_cmim]
    foreach name {cin cout cgb cp1} key {cin cout cgb pad} {
        set w [expr {[dict get $caps $name w] * 1e6}]
        set l [expr {[dict get $caps $name l] * 1e6}]
        if {[near [dict get $values $key] [expr {1.5e-15 * $w * $l + 40e-18 * 2 * ($w + $l)}] 1e-9] ne "ok"} {
            lappend bad $name
        }
    }
    set resistors [instances [file join $root netlist dist_amp.spice] rppd]
    foreach name {rd rg} {
        set w [expr {[dict get $resistors $name w] * 1e6}]
        set l [expr {[dict get $resistors $name l] * 1e6}]
        if {[near [dict get $values $name] [expr {(260.0 * $l + 70.0) / $w}] 1e-9] ne "ok"} {
            lappend bad $name
        }
    }
    list [dict size $spirals] $cards [llength [dict get $values mutuals]] $bad
} -result {12 21 21 {}}

# Comparison with ngspice

# Curves of S21 alone at a few frequencies, each value given in dB
proc s21_curves {frequencies decibels} {
    dict create freq $frequencies s21 [lmap value $decibels {list [expr {10 ** ($value / 20.0)}] 0.0}]
}

set band_grid {0.5e9 1e9 5e9 12e9 20e9 25e9}
foreach {case predicted wanted where} {
    first-greater   {12.5 13.0 10.0 10.0 12.0 30.0} 3.0 1
    last-greater    {12.5 12.0 10.0 10.0 13.0 30.0} 3.0 20
    negative-first  {2.0 7.5 10.0 10.0 12.0 -5.0} -2.5 1
    negative-last   {2.0 12.0 10.0 10.0 7.5 -5.0} -2.5 20
} {
    test compare-$case "the worst S21 difference is picked with its sign and place ($case)" -body {
        set simulated [s21_curves $band_grid {0.0 10.0 10.0 10.0 10.0 0.0}]
        set comparison [::ladder::predict::compare [s21_curves $band_grid $predicted] $simulated]
        list [format %.6f [dict get $comparison worst_db]] [expr {[dict get $comparison freq_hz] / 1e9}] \
            [dict get $comparison points]
    } -result [list [format %.6f $wanted] [expr {double($where)}] 4]
}

test compare-empty-band {curves with no point from 1 GHz to 20 GHz cannot be compared} -body {
    set curves [s21_curves {0.1e9 0.5e9 25e9} {10.0 10.0 10.0}]
    ::ladder::predict::compare $curves $curves
} -returnCodes error -result {sparam: no grid point lies from 1 GHz to 20 GHz, so the S21 comparison cannot be found}

test compare-garbled {a value that is not a number cannot be compared} -body {
    set curves [s21_curves $band_grid {10.0 10.0 10.0 10.0 10.0 10.0}]
    set garbled $curves
    dict set garbled s21 [lreplace [dict get $curves s21] 2 2 {nan 0.0}]
    ::ladder::predict::compare $curves $garbled
} -returnCodes error -result {predict: the simulated curves cannot be compared, sparam: s21 holds nan 0.0, which is not a complex {re im}}

test compare-grids {curves on different grids cannot be compared} -body {
    set simulated [s21_curves $band_grid {10.0 10.0 10.0 10.0 10.0 10.0}]
    ::ladder::predict::compare [s21_curves {0.5e9 1e9 5e9 12.25e9 20e9 25e9} {10.0 10.0 10.0 10.0 10.0 10.0}] $simulated
} -returnCodes error -result {predict: the predicted curves have 12.25e9 Hz where the simulated have 12e9 Hz}

test compare-no-s21 {curves without S21 cannot be compared} -body {
    set simulated [s21_curves $band_grid {10.0 10.0 10.0 10.0 10.0 10.0}]
    ::ladder::predict::compare [dict remove $simulated s21] $simulated
} -returnCodes error -result {predict: the predicted curves cannot be compared, sparam: the curves have no s21}

# Wait for the sizing where no case took it, so that it does not outlive the suite
catch far_sizes

finish
