# Inductive model of inductor2 spirals

namespace eval ::ladder::inductor {
    namespace export geometry inductance resistance dc_resistance series_impedance capacitance area_cap metal_q check model \
        filament_mutual mutual record_segments

    variable pi [expr {acos(-1.0)}]
    variable mu0 [expr {4e-7 * acos(-1.0)}]

    # Current-sheet coefficients for an octagon
    variable c1 1.07
    variable c2 2.29
    variable c3 0.0
    variable c4 0.19

    # Stated quality factor and its frequency
    variable q_stated 20.0
    variable f_q 20e9

    # TopMetal2 at typical: sheet resistance in ohm per square and thickness in m
    variable tm2_sheet 0.011
    variable tm2_thickness 3.0e-6

    # Temperature coefficient of TopMetal2's sheet resistance in 1/K, about 27 C
    variable tm2_tc 3.8e-3
    variable tnom 27.0

    # Plate capacitances of the stack under TopMetal2 in aF/um2, substrate first
    variable stack_caps {37.0 68.0 68.0 68.0 68.0 42.5 13.0}

    # Metal thicknesses in that stack in um (Metal1 to TopMetal1)
    variable stack_metals {0.42 0.49 0.49 0.49 0.49 2.0}
}

# Check one size and return it as a number
proc ::ladder::inductor::size {name value} {
    if {$value eq ""} {
        error "inductor2: $name is missing"
    }
    if {![string is double -strict $value]} {
        error "inductor2: $name = $value is not a number"
    }
    if {!($value > 0)} {
        error "inductor2: $name = $value must be above zero"
    }
    return [expr {double($value)}]
}

# Outer and inner widths, fill ratio and trace length in um
# d is the inner width of the innermost turn across its flats, as the kit's
# LVS deck measures it, so the outer width adds every trace and gap.
proc ::ladder::inductor::geometry {w s d nr} {
    set w [size w $w]
    set s [size s $s]
    set d [size d $d]
    set nr [size nr_r $nr]
    if {$nr != round($nr)} {
        error "inductor2: nr_r = $nr is not a whole number of turns"
    }
    set nr [expr {int(round($nr))}]

    set dout [expr {$d + 2 * $nr * $w + 2 * ($nr - 1) * $s}]
    set din $d
    set davg [expr {($dout + $din) / 2.0}]
    set rho [expr {($dout - $din) / ($dout + $din)}]

    # Sum the centre lines of the turns, each a regular octagon
    set side [expr {tan(acos(-1.0) / 8)}]
    set length 0.0
    for {set turn 0} {$turn < $nr} {incr turn} {
        set across [expr {$dout - $w - 2 * $turn * ($w + $s)}]
        set length [expr {$length + 8 * $side * $across}]
    }
    return [dict create w $w s $s nr $nr dout $dout din $din davg $davg rho $rho \
        length $length area [expr {$length * $w}]]
}

# Self inductance in H
proc ::ladder::inductor::inductance {w s d nr} {
    variable mu0
    variable c1
    variable c2
    variable c3
    variable c4
    set shape [geometry $w $s $d $nr]
    set rho [dict get $shape rho]
    set davg [expr {[dict get $shape davg] * 1e-6}]
    set n [dict get $shape nr]
    return [expr {$mu0 * $n * $n * $davg * $c1 / 2.0 \
        * (log($c2 / $rho) + $c3 * $rho + $c4 * $rho * $rho)}]
}

# Rise of a temperature in C over 27 C
proc ::ladder::inductor::rise {temperature} {
    variable tnom
    if {![string is double -strict $temperature]} {
        error "inductor2: the temperature $temperature is not a number"
    }
    return [expr {$temperature - $tnom}]
}

# Factor of TopMetal2's resistivity at a temperature in C against 27 C
proc ::ladder::inductor::metal_factor {temperature} {
    variable tm2_tc
    return [expr {1 + $tm2_tc * [rise $temperature]}]
}

# Factor of the added resistance at a temperature in C against 27 C
# The skin depth at 20 GHz (0.65 um) is well under the 3 um of metal, so the
# added part follows the square root of the resistivity, as a surface
# impedance does. It is taken to second order, as the model's tc1 and tc2.
proc ::ladder::inductor::skin_factor {temperature} {
    variable tm2_tc
    set rise [rise $temperature]
    return [expr {1 + $tm2_tc / 2 * $rise - $tm2_tc * $tm2_tc / 8 * $rise * $rise}]
}

# Series resistance in ohm at 20 GHz, where the stated Q holds at 27 C
# Away from 27 C the metal's DC part and the added part each move by their
# own factor.
proc ::ladder::inductor::resistance {w s d nr {temperature 27}} {
    set metal [dc_resistance $w $s $d $nr]
    set added [added_resistance $w $s $d $nr]
    return [expr {[stated_resistance $w $s $d $nr] + $metal * ([metal_factor $temperature] - 1) \
        + $added * ([skin_factor $temperature] - 1)}]
}

# Series resistance in ohm of the stated Q at 20 GHz
proc ::ladder::inductor::stated_resistance {w s d nr} {
    variable pi
    variable q_stated
    variable f_q
    return [expr {2 * $pi * $f_q * [inductance $w $s $d $nr] / $q_stated}]
}

# Resistance of the drawn TopMetal2 at DC in ohm
proc ::ladder::inductor::dc_resistance {w s d nr {temperature 27}} {
    variable tm2_sheet
    set shape [geometry $w $s $d $nr]
    return [expr {$tm2_sheet * [dict get $shape length] / [dict get $shape w] * [metal_factor $temperature]}]
}

# Resistance in ohm that the model adds to the metal's at 20 GHz
proc ::ladder::inductor::added_resistance {w s d nr {temperature 27}} {
    set added [expr {max([stated_resistance $w $s $d $nr] - [dc_resistance $w $s $d $nr], 1e-6)}]
    return [expr {$added * [skin_factor $temperature]}]
}

# Inductance in H of the model's series inductor, which K cards couple
# It is the element's value, which does not move with temperature.
proc ::ladder::inductor::series_inductance {w s d nr} {
    variable pi
    variable f_q
    return [expr {[inductance $w $s $d $nr] - [added_resistance $w $s $d $nr] / (2 * $pi * $f_q)}]
}

# Series impedance {re im} in ohm at frequency f, without the shunt capacitance
# The metal's DC resistance is in series with L, and Rp in parallel with Lp
# adds the rest of the stated R at 20 GHz, where their corner lies. L gives
# back the reactance that the pair adds there, so the inductance is L at
# 20 GHz and rises towards DC by the added resistance over 2 pi 20 GHz.
# Temperature scales Rp and Lp alike, so their corner stays at 20 GHz.
proc ::ladder::inductor::series_impedance {w s d nr f {temperature 27}} {
    variable pi
    variable f_q
    set rdc [dc_resistance $w $s $d $nr $temperature]
    set rp [expr {2 * [added_resistance $w $s $d $nr $temperature]}]
    set x [expr {double($f) / $f_q}]
    set series [series_inductance $w $s $d $nr]
    set re [expr {$rdc + $rp * $x * $x / (1 + $x * $x)}]
    set im [expr {2 * $pi * $f * $series + $rp * $x / (1 + $x * $x)}]
    return [list $re $im]
}

# TopMetal2-to-substrate capacitance in aF/um2
# The process specification lists plate capacitances between neighbouring
# layers only, so the stack is taken in series, with the metal layers that a
# spiral's fill block leaves out replaced by dielectric.
proc ::ladder::inductor::area_cap {} {
    variable stack_caps
    variable stack_metals
    set inverse 0.0
    foreach cap $stack_caps {
        set inverse [expr {$inverse + 1.0 / $cap}]
    }

    # Take the permittivity from the TopMetal1 to TopMetal2 entry (2.8 um)
    set eps0 8.854e-3
    set epsr [expr {13.0 * 2.8 / $eps0}]
    foreach thickness $stack_metals {
        set inverse [expr {$inverse + $thickness / ($epsr * $eps0)}]
    }
    return [expr {1.0 / $inverse}]
}

# Shunt capacitance of the whole spiral in F
proc ::ladder::inductor::capacitance {w s d nr} {
    set shape [geometry $w $s $d $nr]
    return [expr {[dict get $shape area] * [area_cap] * 1e-18}]
}

# Skin depth of TopMetal2 in m at frequency f
proc ::ladder::inductor::skin_depth {f} {
    variable pi
    variable mu0
    variable tm2_sheet
    variable tm2_thickness
    set resistivity [expr {$tm2_sheet * $tm2_thickness}]
    return [expr {sqrt($resistivity / ($pi * $f * $mu0))}]
}

# Resistance of the drawn TopMetal2 alone in ohm at frequency f
# The current is taken in an effective thickness delta (1 - exp(-t/delta)).
proc ::ladder::inductor::metal_resistance {w s d nr f} {
    variable tm2_sheet
    variable tm2_thickness
    set shape [geometry $w $s $d $nr]
    set delta [skin_depth $f]
    set thickness [expr {$delta * (1 - exp(-$tm2_thickness / $delta))}]
    set sheet [expr {$tm2_sheet * $tm2_thickness / $thickness}]
    return [expr {$sheet * [dict get $shape length] / [dict get $shape w]}]
}

# Quality factor of the TopMetal2 alone at the stated frequency
proc ::ladder::inductor::metal_q {w s d nr} {
    variable pi
    variable f_q
    set omega_l [expr {2 * $pi * $f_q * [inductance $w $s $d $nr]}]
    return [expr {$omega_l / [metal_resistance $w $s $d $nr $f_q]}]
}

# Refuse a spiral whose metal cannot carry the stated Q
proc ::ladder::inductor::check {w s d nr} {
    variable q_stated
    set q [metal_q $w $s $d $nr]
    if {$q < $q_stated} {
        error [format "inductor2: w %s s %s d %s nr_r %s gives a TopMetal2 Q of %.2f at 20 GHz, under the stated %g" \
            $w $s $d $nr $q $q_stated]
    }
    return $q
}

# L, R at a temperature in C, C and metal Q of one spiral
proc ::ladder::inductor::model {w s d nr {temperature 27}} {
    set q [check $w $s $d $nr]
    return [dict create l [inductance $w $s $d $nr] r [resistance $w $s $d $nr $temperature] \
        c [capacitance $w $s $d $nr] q_metal $q]
}

# Mutual inductance in H of two straight filaments, each {x1 y1 x2 y2} in um,
# signed by the directions from the first point to the second
proc ::ladder::inductor::filament_mutual {a b} {
    variable mu0
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set la [expr {hypot($ax2 - $ax1, $ay2 - $ay1)}]
    set lb [expr {hypot($bx2 - $bx1, $by2 - $by1)}]
    if {$la == 0 || $lb == 0} {
        error "inductor2: a filament of zero length"
    }
    set ux [expr {($ax2 - $ax1) / $la}]
    set uy [expr {($ay2 - $ay1) / $la}]
    set vx [expr {($bx2 - $bx1) / $lb}]
    set vy [expr {($by2 - $by1) / $lb}]
    set cosine [expr {$ux * $vx + $uy * $vy}]
    if {abs($cosine) < 1e-9} {
        return 0.0
    }
    if {abs(abs($cosine) - 1) < 1e-9} {
        set sum [parallel_sum $ax1 $ay1 $ux $uy $la $bx1 $by1 $bx2 $by2]
    } else {
        set sum [expr {$cosine * [inclined_sum $ax1 $ay1 $ux $uy $la $bx1 $by1 $vx $vy $lb]}]
    }
    return [expr {$mu0 / (4 * acos(-1.0)) * $sum * 1e-6}]
}

# Grover's parallel filaments, the double integral of 1/r in um
# The ends of b are taken in order, so a filament running the other way
# comes out negative.
proc ::ladder::inductor::parallel_sum {ax1 ay1 ux uy la bx1 by1 bx2 by2} {
    # Place both on the first filament's axis
    set b1 [expr {($bx1 - $ax1) * $ux + ($by1 - $ay1) * $uy}]
    set b2 [expr {($bx2 - $ax1) * $ux + ($by2 - $ay1) * $uy}]
    set gap [expr {abs(($bx1 - $ax1) * $uy - ($by1 - $ay1) * $ux)}]
    set sum [expr {[grover_term [expr {$la - $b1}] $gap] - [grover_term [expr {-$b1}] $gap] \
        - [grover_term [expr {$la - $b2}] $gap] + [grover_term [expr {-$b2}] $gap]}]
    return $sum
}

# One term x asinh(x/d) - sqrt(x^2 + d^2), or its collinear limit
proc ::ladder::inductor::grover_term {x gap} {
    if {$gap < 1e-9} {
        if {$x == 0} {
            return 0.0
        }
        return [expr {abs($x) * log(abs($x))}]
    }
    return [expr {$x * [asinh [expr {$x / $gap}]] - hypot($x, $gap)}]
}

# Inverse hyperbolic sine, which Tcl 8.6 lacks
proc ::ladder::inductor::asinh {x} {
    set magnitude [expr {log(abs($x) + hypot($x, 1.0))}]
    return [expr {$x < 0 ? -$magnitude : $magnitude}]
}

# Neumann's double integral of 1/r in um for filaments at an angle
# The inner integral along b is closed, the outer one is taken by Gauss-Legendre.
proc ::ladder::inductor::inclined_sum {ax1 ay1 ux uy la bx1 by1 vx vy lb} {
    set nodes {-0.8611363115940526 -0.3399810435848563 0.3399810435848563 0.8611363115940526}
    set weights {0.3478548451374538 0.6521451548625461 0.6521451548625461 0.3478548451374538}
    set panels 64
    set step [expr {double($la) / $panels}]
    set sum 0.0
    for {set panel 0} {$panel < $panels} {incr panel} {
        set middle [expr {($panel + 0.5) * $step}]
        foreach node $nodes weight $weights {
            set t [expr {$middle + $node * $step / 2}]
            set px [expr {$ax1 + $t * $ux - $bx1}]
            set py [expr {$ay1 + $t * $uy - $by1}]
            set along [expr {$px * $vx + $py * $vy}]
            set off [expr {abs($px * $vy - $py * $vx)}]
            set sum [expr {$sum + $weight * $step / 2 * [line_integral [expr {$lb - $along}] [expr {-$along}] $off]}]
        }
    }
    return $sum
}

# asinh(upper/h) - asinh(lower/h), kept finite as h goes to zero off the segment
proc ::ladder::inductor::line_integral {upper lower off} {
    if {$upper > 0 && $lower >= 0 || $upper <= 0 && $lower < 0} {
        set sign [expr {$upper > 0 ? 1.0 : -1.0}]
        set high [expr {abs($upper) + hypot($upper, $off)}]
        set low [expr {abs($lower) + hypot($lower, $off)}]
        return [expr {$sign * log($high / $low)}]
    }
    if {$off < 1e-9} {
        error "inductor2: two filaments touch"
    }
    return [expr {[asinh [expr {$upper / $off}]] - [asinh [expr {$lower / $off}]]}]
}

# Segments {x1 y1 x2 y2} of a generator record's path, placed and mirrored
# The path runs from LA to LB, which gives each segment its current direction.
proc ::ladder::inductor::record_segments {record {dx 0} {dy 0} {mirror 0}} {
    if {![dict exists $record path]} {
        error "inductor2: the record of [dict get $record name] holds no path"
    }
    set path [dict get $record path]
    if {[llength $path] < 4 || [llength $path] % 2} {
        error "inductor2: the path of [dict get $record name] is not a list of points"
    }
    set points {}
    foreach {x y} $path {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "inductor2: the path of [dict get $record name] holds $x $y"
        }
        if {$mirror} {
            set x [expr {-$x}]
        }
        lappend points [expr {$x + $dx}] [expr {$y + $dy}]
    }
    set segments {}
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        lappend segments [list $x1 $y1 $x2 $y2]
    }
    return $segments
}

# Centre line of a planned spiral as a path from LA to LB, centred on 0 0
# Each turn is a closed octagon entered and left at the middle of its bottom
# flat, and a short radial step joins neighbouring turns. The inner end leaves
# by an underpass beside the LA lead, and both leads run down by lead um.
proc ::ladder::inductor::spiral_path {w s d nr {lead 20.0}} {
    set shape [geometry $w $s $d $nr]
    set nr [dict get $shape nr]
    set outer [expr {([dict get $shape dout] - $w) / 2}]
    set side [expr {tan(acos(-1.0) / 8)}]
    set path [list 0.0 [expr {-$outer - $lead}]]
    for {set turn 0} {$turn < $nr} {incr turn} {
        set h [expr {$outer - $turn * ($w + $s)}]
        set c [expr {$h * $side}]
        lappend path 0.0 [expr {-$h}] $c [expr {-$h}] $h [expr {-$c}] $h $c $c $h \
            [expr {-$c}] $h [expr {-$h}] $c [expr {-$h}] [expr {-$c}] [expr {-$c}] [expr {-$h}] 0.0 [expr {-$h}]
    }
    set inner [expr {$outer - ($nr - 1) * ($w + $s)}]
    set aside [expr {$w + $s}]
    lappend path 0.0 [expr {-$inner}] $aside [expr {-$inner}] $aside [expr {-$outer - $lead}]
    return $path
}

# Segments of a path placed at dx dy, mirrored in x and turned by 180 degrees first where asked
proc ::ladder::inductor::path_segments {path dx dy {mirror 0} {turn 0}} {
    set points {}
    foreach {x y} $path {
        if {$mirror} {
            set x [expr {-$x}]
        }
        if {$turn} {
            set x [expr {-$x}]
            set y [expr {-$y}]
        }
        lappend points [expr {$x + $dx}] [expr {$y + $dy}]
    }
    set segments {}
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x1 != $x2 || $y1 != $y2} {
            lappend segments [list $x1 $y1 $x2 $y2]
        }
    }
    return $segments
}

# Mutual inductance in H of two spirals given as segment lists
proc ::ladder::inductor::mutual {first second} {
    set sum 0.0
    foreach a $first {
        foreach b $second {
            set sum [expr {$sum + [filament_mutual $a $b]}]
        }
    }
    return $sum
}

package provide ladder::inductor 0.1
