# Tests of the inductive model

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import ::ladder::inductor::*

set mu0 [expr {4e-7 * acos(-1.0)}]
set pi [expr {acos(-1.0)}]

# Read a fixture that sets one variable
proc fixture {name variable} {
    global root
    set path [file join $root tests fixtures $name]
    if {![file exists $path]} {
        error "fixture $path is missing"
    }
    namespace eval ::fixture [list source $path]
    return [set ::fixture::$variable]
}

# Extent of a list of polygons along x and y
proc extent {polygons} {
    set xs {}
    set ys {}
    foreach polygon $polygons {
        foreach {x y} $polygon {
            lappend xs $x
            lappend ys $y
        }
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
}

# Inner width across the flats of the innermost turn
# Take the vertical edges that cross the ring's middle, nearest its centre.
# The box is the ring's own, without the leads.
proc inner_width {polygons box} {
    lassign $box x1 y1 x2 y2
    set middle_x [expr {($x1 + $x2) / 2.0}]
    set middle_y [expr {($y1 + $y2) / 2.0}]
    set nearest ""
    foreach polygon $polygons {
        set points [concat $polygon [lrange $polygon 0 1]]
        foreach {ax ay} [lrange $points 0 end-2] {bx by} [lrange $points 2 end] {
            if {$ax == $bx && ($ay - $middle_y) * ($by - $middle_y) < 0} {
                set distance [expr {abs($ax - $middle_x)}]
                if {$nearest eq "" || $distance < $nearest} {
                    set nearest $distance
                }
            }
        }
    }
    return [expr {2 * $nearest}]
}

# Geometry

test geometry-hand-1 {the Lm geometry by hand} -body {
    # dout = d + 2 w = 72 + 36, centre line 8 tan(22.5 deg) (108 - 18)
    set shape [geometry 18 2.1 72 1]
    list [dict get $shape dout] [dict get $shape davg] [dict get $shape rho] \
        [near [dict get $shape length] 298.2338 1e-5]
} -result {108.0 90.0 0.2 ok}

test geometry-kit-one-turn {one drawn turn of the kit's PCell against the model's outer width} -body {
    set kit [fixture kit_inductor2_one_turn.tcl kit]
    set deck [dict get $kit deck]
    set shape [geometry [dict get $deck w] [dict get $deck s] [dict get $deck d] [dict get $deck nr_r]]
    lassign [extent [dict get $kit topmetal2]] x1 y1 x2 y2
    near [dict get $shape dout] [expr {$x2 - $x1}] 0.01
} -result ok

test geometry-kit-two-turns {two drawn turns of the kit's PCell against the model's outer width} -body {
    set kit [fixture kit_inductor2_two_turns.tcl kit]
    set deck [dict get $kit deck]
    set shape [geometry [dict get $deck w] [dict get $deck s] [dict get $deck d] [dict get $deck nr_r]]
    lassign [extent [dict get $kit topmetal2]] x1 y1 x2 y2
    near [dict get $shape dout] [expr {$x2 - $x1}] 0.01
} -result ok

test geometry-kit-inner {the model's inner width against the innermost drawn turn} -body {
    set found {}
    foreach name {kit_inductor2_one_turn.tcl kit_inductor2_two_turns.tcl} {
        set kit [fixture $name kit]
        set deck [dict get $kit deck]
        set shape [geometry [dict get $deck w] [dict get $deck s] [dict get $deck d] [dict get $deck nr_r]]
        lappend found [near [dict get $shape din] [inner_width [dict get $kit topmetal2] [dict get $kit topmetal2_ring_bbox]] 0.002]
    }
    set found
} -result {ok ok}

test geometry-record {the generator's centre line against the model's trace length} -setup {
    set folder [makeDirectory record_run]
    exec $::env(PYTHON_EXE) [file join $root magic inductor2.py] --name probe --w 18 --s 2.1 --dout 108 \
        --gds [file join $folder probe.gds] --record [file join $folder probe.tcl]
} -body {
    source [file join $folder probe.tcl]
    set ring 0.0
    foreach segment [lrange [record_segments $spiral] 1 end-1] {
        lassign $segment x1 y1 x2 y2
        set ring [expr {$ring + hypot($x2 - $x1, $y2 - $y1)}]
    }

    # Close the ring across the lead gap, which the path leaves open
    set gap [expr {[dict get $spiral lb_x] - [dict get $spiral la_x]}]
    near [expr {$ring + $gap}] [dict get [geometry 18 2.1 72 1] length] 0.005
} -cleanup {
    removeDirectory record_run
} -result ok

# Inductance

test inductance-hand {Lm's L by hand from the current-sheet expression} -body {
    # mu0 n^2 davg c1 / 2 (ln(c2 / rho) + c4 rho^2), davg 90 um, rho 0.2
    set hand [expr {$mu0 * 1 * 90e-6 * 1.07 / 2 * (log(2.29 / 0.2) + 0.19 * 0.2 * 0.2)}]
    list [near [inductance 18 2.1 72 1] $hand 1e-9] [near $hand 147.98e-12 1e-4]
} -result {ok ok}

test inductance-kit {the PCell's default spiral against its own lEstim} -body {
    set kit [fixture kit_inductor2_one_turn.tcl kit]
    set deck [dict get $kit deck]
    set found [inductance [dict get $deck w] [dict get $deck s] [dict get $deck d] [dict get $deck nr_r]]
    near $found [dict get $kit l_estimate] 0.25
} -result ok

test inductance-turns {two turns in the same outer width give more than twice one turn's L} -body {
    set one [inductance 8 3 82 1]
    set two [inductance 8 3 60 2]
    expr {$two > 2 * $one && $two < 4 * $one}
} -result 1

# Resistance, capacitance and metal Q

test resistance-hand {R for Q = 20 at 20 GHz} -body {
    near [resistance 18 2.1 72 1] [expr {2 * $pi * 20e9 * 147.976e-12 / 20}] 1e-4
} -result ok

# Line spiral's DC resistance by hand at a temperature in C
# 11 mohm per square over centre lines of 8 tan(22.5) (dout - w - 2 t (w + s))
# for t = 0 to 2, dout 91.82 um, w 10 um, and 3800 ppm/K about 27 C
proc line_by_hand {temperature} {
    global pi
    set length 0.0
    foreach turn {0 1 2} {
        set length [expr {$length + 8 * tan($pi / 8) * (91.82 - 10 - 2 * $turn * 12.1)}]
    }
    return [expr {0.011 * $length / 10 * (1 + 3.8e-3 * ($temperature - 27))}]
}

test resistance-dc-cold {the line spiral's DC R at -40 C by hand} -body {
    list [near [dc_resistance 10 2.1 23.42 3 -40] [line_by_hand -40] 1e-9] [near [line_by_hand -40] 0.46967 1e-4]
} -result {ok ok}

test resistance-dc-hot {the line spiral's DC R at 85 C by hand} -body {
    list [near [dc_resistance 10 2.1 23.42 3 85] [line_by_hand 85] 1e-9] [near [line_by_hand 85] 0.76896 1e-4]
} -result {ok ok}

test resistance-dc-sign {the DC R rises with temperature, 22.04% from 27 C to 85 C and 25.46% down to -40 C} -body {
    set cold [dc_resistance 10 2.1 23.42 3 -40]
    set typical [dc_resistance 10 2.1 23.42 3]
    set hot [dc_resistance 10 2.1 23.42 3 85]
    list [expr {$cold < $typical && $typical < $hot}] [near [expr {$hot / $typical}] 1.2204 1e-9] \
        [near [expr {$cold / $typical}] 0.7454 1e-9]
} -result {1 ok ok}

test resistance-hot {R at 20 GHz at 85 C: the metal's part by 1.2204 and the added part by 1.10413} -body {
    # The added part moves as sqrt(rho) to second order: 1 + 1.9e-3 58 - 1.805e-6 58^2
    set stated [expr {2 * $pi * 20e9 * 147.976e-12 / 20}]
    set metal [expr {0.011 * 298.2338 / 18}]
    near [resistance 18 2.1 72 1 85] [expr {$metal * 1.2204 + ($stated - $metal) * 1.10412798}] 1e-4
} -result ok

test resistance-cold {R at 20 GHz at -40 C: the metal's part by 0.7454 and the added part by 0.86460} -body {
    set stated [expr {2 * $pi * 20e9 * 147.976e-12 / 20}]
    set metal [expr {0.011 * 298.2338 / 18}]
    near [resistance 18 2.1 72 1 -40] [expr {$metal * 0.7454 + ($stated - $metal) * 0.864597355}] 1e-4
} -result ok

test resistance-corner-holds {the series impedance's real part at 20 GHz is R at each temperature} -body {
    lmap temperature {-40 27 85} {
        near [lindex [series_impedance 18 2.1 72 1 20e9 $temperature] 0] [resistance 18 2.1 72 1 $temperature] 1e-9
    }
} -result {ok ok ok}

test resistance-temperature-garbled {a temperature that is not a number fails} -body {
    dc_resistance 10 2.1 23.42 3 hot
} -returnCodes error -result {inductor2: the temperature hot is not a number}

test resistance-temperature-missing {an empty temperature fails} -body {
    resistance 18 2.1 72 1 ""
} -returnCodes error -result {inductor2: the temperature  is not a number}

test capacitance-hand {C from the drawn area} -body {
    # 298.23 um of centre line, 18 um wide, 3.2612 aF/um2
    near [capacitance 18 2.1 72 1] [expr {298.2338 * 18 * 3.2612e-18}] 1e-4
} -result ok

test area-cap-magic {TopMetal2-to-substrate capacitance against Magic's extraction rules} -body {
    # Magic's extract section gives 3.233 aF/um2 from TopMetal2 to substrate
    near [area_cap] 3.233 0.02
} -result ok

test metal-q-hand {TopMetal2 Q of Lm by hand} -body {
    # delta = sqrt(rho / (pi f mu0)) with rho = 0.011 ohm x 3 um
    set delta [expr {sqrt(0.011 * 3e-6 / ($pi * 20e9 * $mu0))}]
    set thickness [expr {$delta * (1 - exp(-3e-6 / $delta))}]
    set rmetal [expr {0.011 * 3e-6 / $thickness * 298.2338 / 18}]
    set hand [expr {2 * $pi * 20e9 * 147.976e-12 / $rmetal}]
    list [near [metal_q 18 2.1 72 1] $hand 1e-4] [near $hand 21.77 1e-3]
} -result {ok ok}

test metal-q-under {a spiral just under Q = 20 from metal alone is refused} -body {
    check 15.85 2.1 72 1
} -returnCodes error -match glob -result {*TopMetal2 Q of 19.97 at 20 GHz, under the stated 20}

test metal-q-over {a spiral just over Q = 20 from metal alone is accepted} -body {
    expr {[check 15.9 2.1 72 1] > 20}
} -result 1

test metal-q-old-lm {the first Lm, 6 um wide, is refused} -body {
    check 6 2.1 63 1
} -returnCodes error -match glob -result {*under the stated 20}

# Sizes

test size-missing {a missing size fails} -body {
    inductance 18 "" 72 1
} -returnCodes error -result {inductor2: s is missing}

test size-text {a size that is not a number fails} -body {
    inductance 18 2.1 wide 1
} -returnCodes error -result {inductor2: d = wide is not a number}

test size-negative {a negative size fails} -body {
    inductance -18 2.1 72 1
} -returnCodes error -result {inductor2: w = -18 must be above zero}

test size-zero {a zero size fails} -body {
    model 18 2.1 72 0
} -returnCodes error -result {inductor2: nr_r = 0 must be above zero}

test size-turns {a part of a turn fails} -body {
    inductance 18 2.1 72 1.5
} -returnCodes error -result {inductor2: nr_r = 1.5 is not a whole number of turns}

# Mutual inductance

test mutual-grover {two parallel filaments against Grover's closed form} -body {
    # M = mu0 l / (2 pi) (ln(l/d + sqrt(1 + l^2/d^2)) - sqrt(1 + d^2/l^2) + d/l)
    set l 100e-6
    set d 5e-6
    set closed [expr {$mu0 * $l / (2 * $pi) * (log($l / $d + sqrt(1 + $l * $l / ($d * $d))) \
        - sqrt(1 + $d * $d / ($l * $l)) + $d / $l)}]
    near [filament_mutual {0 0 100 0} {0 5 100 5}] $closed 1e-9
} -result ok

test mutual-antiparallel {filaments carrying opposite currents give negative M} -body {
    set same [filament_mutual {0 0 100 0} {0 5 100 5}]
    set opposite [filament_mutual {0 0 100 0} {100 5 0 5}]
    list [expr {$same > 0}] [near $opposite [expr {-$same}] 1e-12]
} -result {1 ok}

test mutual-offset {offset parallel filaments against Neumann's integral} -body {
    # Grover's closed form and the numerical integral must agree on a pair
    # that is offset along its length
    set closed [filament_mutual {0 0 60 0} {30 8 110 8}]
    set numeric [expr {$mu0 / (4 * $pi) * 1e-6 * [::ladder::inductor::inclined_sum 0 0 1 0 60 30 8 1 0 80]}]
    near $numeric $closed 1e-4
} -result ok

test mutual-collinear {collinear filaments against the closed form} -body {
    # M = mu0 / (4 pi) ((a + b + c) ln(a + b + c) - (a + c) ln(a + c) - (b + c) ln(b + c) + c ln c)
    set closed [expr {$mu0 / (4 * $pi) * 1e-6 * (110 * log(110) - 60 * log(60) - 90 * log(90) + 40 * log(40))}]
    near [filament_mutual {0 0 20 0} {60 0 110 0}] $closed 1e-9
} -result ok

test mutual-inclined {a filament at 45 degrees against a fine sum of short parallel pieces} -body {
    set found [filament_mutual {0 0 50 0} {10 10 40 40}]

    # Split the inclined filament into its x and y steps, whose y parts add nothing
    set sum 0.0
    set steps 400
    for {set k 0} {$k < $steps} {incr k} {
        set x1 [expr {10 + 30.0 * $k / $steps}]
        set x2 [expr {10 + 30.0 * ($k + 1) / $steps}]
        set y [expr {10 + 30.0 * ($k + 0.5) / $steps}]
        set sum [expr {$sum + [filament_mutual [list 0 0 50 0] [list $x1 $y $x2 $y]]}]
    }
    near $found $sum 0.002
} -result ok

test mutual-perpendicular {perpendicular filaments give no M} -body {
    filament_mutual {0 0 50 0} {60 5 60 40}
} -result 0.0

# Two Lm spirals side by side, 3 um apart
proc lm_pair {mirror {gap 3}} {
    global root
    set folder [makeDirectory pair_run]
    exec $::env(PYTHON_EXE) [file join $root magic inductor2.py] --name probe --w 18 --s 2.1 --dout 108 \
        --gds [file join $folder probe.gds] --record [file join $folder probe.tcl]
    source [file join $folder probe.tcl]
    set pitch [expr {108 + $gap}]
    return [list [record_segments $spiral] [record_segments $spiral $pitch 0 $mirror]]
}

test mutual-mirror {M changes sign when one spiral is mirrored} -body {
    lassign [lm_pair 0] first second
    set plain [mutual $first $second]
    lassign [lm_pair 1] first mirrored
    set flipped [mutual $first $mirrored]
    list [expr {$plain < 0}] [near $flipped [expr {-$plain}] 1e-9]
} -cleanup {
    removeDirectory pair_run
} -result {1 ok}

test mutual-order {two spirals in either order give the same M} -body {
    lassign [lm_pair 1] first second
    near [mutual $second $first] [mutual $first $second] 1e-9
} -cleanup {
    removeDirectory pair_run
} -result ok

test mutual-coupling {k of two Lm spirals 3 um apart is of the size a probe found} -body {
    # A probe of two 80 um one-turn octagons at 3 um spacing gave |k| of 0.047
    lassign [lm_pair 1] first second
    set k [expr {[mutual $first $second] / [inductance 18 2.1 72 1]}]
    expr {$k > 0.02 && $k < 0.1 ? "ok" : "k = $k"}
} -cleanup {
    removeDirectory pair_run
} -result ok

test record-garbled {a record path that is not a list of points fails} -body {
    record_segments {name probe path {1 2 3}}
} -returnCodes error -result {inductor2: the path of probe is not a list of points}

test record-text {a record path holding text fails} -body {
    record_segments {name probe path {1 2 three 4}}
} -returnCodes error -result {inductor2: the path of probe holds three 4}

test record-missing {a record without a path fails} -body {
    record_segments {name probe}
} -returnCodes error -result {inductor2: the record of probe holds no path}

finish
