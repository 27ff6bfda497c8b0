# Transmission-matrix prediction of S21

package require cmdline
package require ladder::matrix
package require ladder::tables
package require ladder::check
package require ladder::sparam
package require ladder::wrdata
package require ladder::inductor
package require ladder::characterise
package require ladder::size

namespace eval ::ladder::predict {
    namespace export cell_y chain network sweep grid bound main amplifier_values amplifier_sweep compare
    namespace import ::ladder::matrix::*

    # Root of the project, which holds the benches and the netlists
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Band of the S21 comparison with ngspice in Hz
    variable compare_band {1e9 20e9}

    # Bounds of the amplifier already found, by what each is found from
    variable found_bounds [dict create]
}

# Complex helpers on {re im}
proc ::ladder::predict::c {re {im 0.0}} {
    list [expr {double($re)}] [expr {double($im)}]
}

proc ::ladder::predict::jw {omega value} {
    list 0.0 [expr {$omega * $value}]
}

# Two-port Y parameters of the cascode with Lm, ports G and D
# The cell is a node admittance matrix of G, M1's drain, M2's source and D,
# with M2's gate at AC ground, and the two inner nodes are folded in.
proc ::ladder::predict::cell_y {omega cell} {
    dict with cell {}

    # M1 between G and its drain x, M2 between its source y and D
    set nodes 4
    set y [lrepeat $nodes [lrepeat $nodes {0.0 0.0}]]
    set stamp {{row column value} {
        upvar 1 y y
        lset y $row $column [::ladder::matrix::add [lindex $y $row $column] $value]
    }}
    apply $stamp 0 0 [jw $omega $cgg1]
    apply $stamp 0 1 [jw $omega [expr {-$cgd1}]]
    # Take the forward capacitance Cdg, which is about 1.5 times Cgd in the PSP model
    apply $stamp 1 0 [list $gm1 [expr {-$omega * $cdg1}]]
    apply $stamp 1 1 [list $gds1 [expr {$omega * ($cdd1 + $c_x)}]]

    # Lm with its series resistance, or a short
    if {$lm > 0} {
        set yl [div {1.0 0.0} [list $rm [expr {$omega * $lm}]]]
    } else {
        set yl {1e6 0.0}
    }
    apply $stamp 1 1 $yl
    apply $stamp 1 2 [scale $yl -1]
    apply $stamp 2 1 [scale $yl -1]
    apply $stamp 2 2 $yl

    # M2 in common gate
    apply $stamp 2 2 [list [expr {$gm2 + $gds2}] [expr {$omega * ($cgg2 - $cgd2 + $c_y)}]]
    apply $stamp 2 3 [list [expr {-$gds2}] 0.0]
    apply $stamp 3 2 [list [expr {-$gm2 - $gds2}] 0.0]
    apply $stamp 3 3 [list $gds2 [expr {$omega * $cdd2}]]

    # Fold the inner nodes x and y into the ports
    set inner [list [list [lindex $y 1 1] [lindex $y 1 2]] [list [lindex $y 2 1] [lindex $y 2 2]]]
    set inverse [inverse $inner]
    set result {}
    foreach port {0 3} {
        set row {}
        foreach other {0 3} {
            set value [lindex $y $port $other]
            for {set i 0} {$i < 2} {incr i} {
                for {set j 0} {$j < 2} {incr j} {
                    set term [mul [mul [lindex $y $port [expr {$i + 1}]] [lindex $inverse $i $j]] \
                        [lindex $y [expr {$j + 1}] $other]]
                    set value [sub $value $term]
                }
            }
            lappend row $value
        }
        lappend result $row
    }
    return $result
}

# Equivalent transconductance of the cell by the paper's equation (11)
# Zm is Lm with its resistance and M2's source, 1/gm2, Co1 is M1's drain
# capacitance and Ci2 M2's source capacitance. The paper's sign is kept.
proc ::ladder::predict::gm_equivalent {omega cell} {
    dict with cell {}
    set zm [list [expr {$rm + 1 / $gm2}] [expr {$omega * $lm}]]
    set co1 [expr {$cdd1 + $c_x}]
    set ci2 [expr {$cgg2 - $cgd2 + $c_y}]
    set first [add {1.0 0.0} [mul [list 0.0 [expr {$omega * $co1}]] $zm]]
    set second [list 1.0 [expr {$omega * $ci2 / $gm2}]]
    return [div [list [expr {-$gm1}] 0.0] [mul $first $second]]
}

# Cell values of one corner from the sizes and the tables
proc ::ladder::predict::cell_values {sizes folder corner} {
    foreach key {m1 m2 lines lm budgets} {
        if {![dict exists $sizes $key]} {
            error "predict: the sizes hold no $key"
        }
    }
    if {![dict exists $sizes budgets $corner]} {
        error "predict: no corner $corner, expected one of [dict keys [dict get $sizes budgets]]"
    }
    set budget [dict get $sizes budgets $corner]
    set name [::ladder::characterise::table_name [dict get $budget section] [dict get $budget temperature]]
    set table [::ladder::tables::read_table [file join $folder $name]]
    return [cell_values_at $sizes $table [expr {[dict get $budget current_ma] * 1e-3}] [dict get $budget temperature]]
}

# Cell values from the sizes and one table at a cell current in A, Lm's R at a temperature in C
proc ::ladder::predict::cell_values_at {sizes table current {temperature 27}} {
    set m1 [dict get $sizes m1]
    set width [dict get $m1 w_um]
    set length [dict get $m1 l_um]
    set density [expr {$current * 1e6 / $width}]
    set one [::ladder::tables::lookup $table $length [dict get $m1 vds_v] $density]
    set two [::ladder::tables::lookup $table $length [dict get $sizes m2 vds_v] $density]
    set lm [dict get $sizes lm spiral]
    set c_lm [expr {[dict get $lm c_ff] * 1e-15 / 2}]
    return [dict create \
        gm1 [expr {[dict get $one gm_us_per_um] * $width * 1e-6}] \
        gds1 [expr {[dict get $one gds_us_per_um] * $width * 1e-6}] \
        cgg1 [expr {[dict get $one cgg_ff_per_um] * $width * 1e-15}] \
        cgd1 [expr {[dict get $one cgd_ff_per_um] * $width * 1e-15}] \
        cdd1 [expr {[dict get $one cdd_ff_per_um] * $width * 1e-15}] \
        cdg1 [expr {[dict get $one cdg_ff_per_um] * $width * 1e-15}] \
        gm2 [expr {[dict get $two gm_us_per_um] * $width * 1e-6}] \
        gds2 [expr {[dict get $two gds_us_per_um] * $width * 1e-6}] \
        cgg2 [expr {[dict get $two cgg_ff_per_um] * $width * 1e-15}] \
        cgd2 [expr {[dict get $two cgd_ff_per_um] * $width * 1e-15}] \
        cdd2 [expr {[dict get $two cdd_ff_per_um] * $width * 1e-15}] \
        lm [expr {[dict get $sizes lm lm_ph] * 1e-12}] \
        rm [::ladder::inductor::resistance {*}[::ladder::size::spiral_geometry $lm] $temperature] \
        c_x [expr {[dict get $sizes lm midpoint_wiring_ff] * 1e-15 + $c_lm}] \
        c_y $c_lm]
}

# Line values from the sizes: series L, R at a temperature in C, and tap capacitance beside the cells
proc ::ladder::predict::line_values {sizes {temperature 27}} {
    set lines [dict get $sizes lines]
    set spiral [dict get $lines spiral]
    set half [dict get $lines half_spiral]
    set wiring [expr {[dict get $lines tap_wiring_ff] * 1e-15}]
    set tap_gate [expr {[dict get $spiral c_ff] * 1e-15 + $wiring}]
    set tap_drain [expr {$tap_gate + [dict get $lines pad_ff] * 1e-15}]
    return [dict create \
        stages [dict get $sizes spec stages] z0 [dict get $sizes spec z0_ohm] \
        lg [expr {[dict get $lines lg_ph] * 1e-12}] ld [expr {[dict get $lines ld_ph] * 1e-12}] \
        r [::ladder::inductor::resistance {*}[::ladder::size::spiral_geometry $spiral] $temperature] \
        lg_half [expr {[dict get $lines lg_ph] * 1e-12 / 2}] ld_half [expr {[dict get $lines ld_ph] * 1e-12 / 2}] \
        r_half [::ladder::inductor::resistance {*}[::ladder::size::spiral_geometry $half] $temperature] \
        tap_gate $tap_gate tap_drain $tap_drain \
        k [expr {[dict exists $sizes coupling] ? [dict get $sizes coupling k_model] : 0.0}] \
        k_half [expr {[dict exists $sizes coupling] ? [dict get $sizes coupling k_half] : 0.0}]]
}

# Transmission matrix of the whole amplifier, state {VD ID VG IG} left of right
# T is H A B A ... B A H, so each column of T is a unit vector taken through
# the element matrices from the right. Every element touches only two rows,
# which keeps this far cheaper than full 4x4 products. With inverse 1 it is
# T's inverse, whose elements are the same with R, L, M and Y negated, taken
# through from the left. Given states, each a {VD ID VG IG}, the columns are
# those states taken through in place of the unit vectors.
proc ::ladder::predict::chain {omega line y {inverse 0} {states {}}} {
    dict with line {}
    set sign [expr {$inverse ? -1.0 : 1.0}]
    lassign [lindex $y 0] y11 y12
    lassign [lindex $y 1] y21 y22
    lassign $y11 y11r y11i
    lassign $y12 y12r y12i
    lassign $y21 y21r y21i
    lassign $y22 y22r y22i
    set y11i [expr {$y11i + $omega * $tap_gate}]
    set y22i [expr {$y22i + $omega * $tap_drain}]
    foreach name {y11r y11i y12r y12i y21r y21i y22r y22i} {
        set $name [expr {$sign * [set $name]}]
    }

    # Elements from the left: half section, then cell and full section pairs
    # Each section is {R, drain reactance, gate reactance, mutual reactance}.
    set half [list [expr {$sign * $r_half}] [expr {$sign * $omega * $ld_half}] [expr {$sign * $omega * $lg_half}] \
        [expr {$sign * $omega * $k_half * sqrt($lg_half * $ld_half)}]]
    set full [list [expr {$sign * $r}] [expr {$sign * $omega * $ld}] [expr {$sign * $omega * $lg}] \
        [expr {$sign * $omega * $k * sqrt($lg * $ld)}]]
    set elements [list $half cell]
    for {set stage 1} {$stage < $stages} {incr stage} {
        lappend elements $full cell
    }
    lappend elements $half
    if {!$inverse} {
        set elements [lreverse $elements]
    }

    if {$states eq ""} {
        set states {{{1.0 0.0} {0.0 0.0} {0.0 0.0} {0.0 0.0}} {{0.0 0.0} {1.0 0.0} {0.0 0.0} {0.0 0.0}}
            {{0.0 0.0} {0.0 0.0} {1.0 0.0} {0.0 0.0}} {{0.0 0.0} {0.0 0.0} {0.0 0.0} {1.0 0.0}}}
    }
    set columns {}
    foreach state $states {
        lassign [concat {*}$state] vdr vdi idr idi vgr vgi igr igi
        foreach element $elements {
            switch -- $element {
                cell {
                    set idr [expr {$idr + $y22r * $vdr - $y22i * $vdi + $y21r * $vgr - $y21i * $vgi}]
                    set idi [expr {$idi + $y22r * $vdi + $y22i * $vdr + $y21r * $vgi + $y21i * $vgr}]
                    set igr [expr {$igr + $y12r * $vdr - $y12i * $vdi + $y11r * $vgr - $y11i * $vgi}]
                    set igi [expr {$igi + $y12r * $vdi + $y12i * $vdr + $y11r * $vgi + $y11i * $vgr}]
                }
                default {
                    lassign $element zr zdi zgi zmi
                    set dr [expr {$zr * $idr - $zdi * $idi - $zmi * $igi}]
                    set di [expr {$zr * $idi + $zdi * $idr + $zmi * $igr}]
                    set gr [expr {$zr * $igr - $zgi * $igi - $zmi * $idi}]
                    set gi [expr {$zr * $igi + $zgi * $igr + $zmi * $idr}]
                    set vdr [expr {$vdr + $dr}]
                    set vdi [expr {$vdi + $di}]
                    set vgr [expr {$vgr + $gr}]
                    set vgi [expr {$vgi + $gi}]
                }
            }
        }
        lappend columns [list [list $vdr $vdi] [list $idr $idi] [list $vgr $vgi] [list $igr $igi]]
    }

    # Turn the columns into rows
    set rows {}
    for {set i 0} {$i < 4} {incr i} {
        set row {}
        foreach column $columns {
            lappend row [lindex $column $i]
        }
        lappend rows $row
    }
    return $rows
}

# Transmission matrix built from full 4x4 products, kept to check the fast one
proc ::ladder::predict::chain_products {omega line y} {
    dict with line {}
    lassign [lindex $y 0] y11 y12
    lassign [lindex $y 1] y21 y22
    set y11 [add $y11 [jw $omega $tap_gate]]
    set y22 [add $y22 [jw $omega $tap_drain]]

    set zero {0.0 0.0}
    set one {1.0 0.0}
    set cell [list [list $one $zero $zero $zero] [list $y22 $one $y21 $zero] \
        [list $zero $zero $one $zero] [list $y12 $zero $y11 $one]]
    set zd [list $r_half [expr {$omega * $ld_half}]]
    set zg [list $r_half [expr {$omega * $lg_half}]]
    set zm [list 0.0 [expr {$omega * $k_half * sqrt($lg_half * $ld_half)}]]
    set half [list [list $one $zd $zero $zm] [list $zero $one $zero $zero] \
        [list $zero $zm $one $zg] [list $zero $zero $zero $one]]
    set zd [list $r [expr {$omega * $ld}]]
    set zg [list $r [expr {$omega * $lg}]]
    set zm [list 0.0 [expr {$omega * $k * sqrt($lg * $ld)}]]
    set full [list [list $one $zd $zero $zm] [list $zero $one $zero $zero] \
        [list $zero $zm $one $zg] [list $zero $zero $zero $one]]

    set total [product $half $cell]
    for {set stage 1} {$stage < $stages} {incr stage} {
        set total [product [product $total $full] $cell]
    }
    return [product $total $half]
}

# Left-end states of the output's drive, RD on the drain line and the
# unpowered source on the gate line, for a unit ID and a unit IG
proc ::ladder::predict::ends {z0} {
    set minus [list [expr {-double($z0)}] 0.0]
    list [list $minus {1.0 0.0} {0.0 0.0} {0.0 0.0}] [list {0.0 0.0} {0.0 0.0} $minus {1.0 0.0}]
}

# S parameters of the amplifier between 50-ohm ports, the lines ended in Z0
# The input drives the gate line's left end, the output is the drain line's
# right end, RD ends the drain line on the left and RG the gate line on the
# right. For the input's drive the right-end conditions VD = Z0 ID + b1 and
# VG = Z0 IG leave two unknowns, ID and IG at the right end, which the
# left-end conditions fix through T.
# S12 is taken from back, the inverse chain of the two left-end states
# that ends gives, with the left end's ID and IG as the unknowns, because far
# above the line cutoff T grows by orders of magnitude and its rows times the
# right-end state cancel to rounding noise or exactly zero.
proc ::ladder::predict::network {transfer back z0} {
    set zz [list $z0 0.0]

    # Left-end rows, T row 1 + Z0 T row 2 for RD and T row 3 + Z0 T row 4 for the source
    foreach name {drain gate} first {0 2} {
        set row {}
        for {set j 0} {$j < 4} {incr j} {
            lappend row [add [lindex $transfer $first $j] [scale [lindex $transfer [expr {$first + 1}] $j] $z0]]
        }
        set $name $row
    }

    # Coefficients of ID and IG, and what VD = b1 adds
    foreach name {drain gate} {
        set row [set $name]
        set coefficient($name,id) [add [mul $zz [lindex $row 0]] [lindex $row 1]]
        set coefficient($name,ig) [add [mul $zz [lindex $row 2]] [lindex $row 3]]
        set coefficient($name,b1) [lindex $row 0]
    }
    set determinant [sub [mul $coefficient(drain,id) $coefficient(gate,ig)] [mul $coefficient(drain,ig) $coefficient(gate,id)]]

    # Drive the input with 1 V behind Z0, which gives S21 and S11
    set id [div [scale $coefficient(drain,ig) -1] $determinant]
    set ig [div $coefficient(drain,id) $determinant]
    set x [list [mul $zz $id] $id [mul $zz $ig] $ig]
    set left {}
    foreach i {2 3} {
        set sum {0.0 0.0}
        for {set j 0} {$j < 4} {incr j} {
            set sum [add $sum [mul [lindex $transfer $i $j] [lindex $x $j]]]
        }
        lappend left $sum
    }
    set s21 [scale [lindex $x 0] 2]
    set zin [div [lindex $left 0] [lindex $left 1]]
    set s11 [div [sub $zin $zz] [add $zin $zz]]

    # Drive the output with 1 V behind Z0, which gives S22
    set right_drain [scale $coefficient(drain,b1) -1]
    set right_gate [scale $coefficient(gate,b1) -1]
    set id [div [sub [mul $right_drain $coefficient(gate,ig)] [mul $coefficient(drain,ig) $right_gate]] $determinant]
    set vd [add {1.0 0.0} [mul $zz $id]]
    set zout [div $vd [scale $id -1]]
    set s22 [div [sub $zout $zz] [add $zout $zz]]

    # Right-end conditions VD - Z0 ID and VG - Z0 IG of each left-end state
    foreach name {drain gate} first {0 2} {
        foreach unknown {id ig} j {0 1} {
            set end($name,$unknown) [sub [lindex $back $first $j] [scale [lindex $back [expr {$first + 1}] $j] $z0]]
        }
    }

    # Drive the output again, VD - Z0 ID = 1 and VG - Z0 IG = 0 at the right end, which gives S12
    set determinant [sub [mul $end(drain,id) $end(gate,ig)] [mul $end(drain,ig) $end(gate,id)]]
    set ig [div [scale $end(gate,id) -1] $determinant]
    set s12 [scale [mul $zz $ig] -2]
    return [list $s11 $s12 $s21 $s22]
}

# Frequencies of a bench: 20 points a decade to 1 GHz, then 250 MHz steps to 60 GHz
proc ::ladder::predict::grid {} {
    set frequencies {}
    for {set step 0} {$step < 40} {incr step} {
        lappend frequencies [expr {1e7 * pow(10, $step / 20.0)}]
    }
    for {set step 0} {$step <= 236} {incr step} {
        lappend frequencies [expr {1e9 + $step * 250e6}]
    }
    return $frequencies
}

# S parameters of the amplifier over a list of frequencies
proc ::ladder::predict::sweep {line cell frequencies} {
    set curves [dict create freq $frequencies s11 {} s12 {} s21 {} s22 {}]
    foreach frequency $frequencies {
        set omega [expr {2 * acos(-1.0) * $frequency}]
        set y [cell_y $omega $cell]
        set transfer [chain $omega $line $y]
        set back [chain $omega $line $y 1 [ends [dict get $line z0]]]
        lassign [network $transfer $back [dict get $line z0]] s11 s12 s21 s22
        foreach name {s11 s12 s21 s22} {
            dict lappend curves $name [set $name]
        }
    }
    return $curves
}

# Least K over the band and the frequency where it falls
proc ::ladder::predict::k_least {line cell frequencies k} {
    dict set line k $k
    return [::ladder::sparam::k_min_at [sweep $line $cell $frequencies]]
}

# Least size of k in one sense at which a test says that K has fallen
# K need not fall steadily with k, so the search doubles k from 0.001 until
# the test holds and then halves the last step. falls is a command prefix
# that takes a signed k. Returns {} where K holds up to 0.99.
proc ::ladder::predict::search_bound {falls sense {steps 40}} {
    if {$sense ni {1 -1}} {
        error "predict: the sense of k is $sense, expected 1 or -1"
    }
    if {[{*}$falls 0.0]} {
        return 0.0
    }
    set low 0.0
    set high ""
    for {set size 0.001} {$size < 0.99 * 2} {set size [expr {2 * $size}]} {
        set size [expr {min($size, 0.99)}]
        if {[{*}$falls [expr {$sense * $size}]]} {
            set high $size
            break
        }
        set low $size
        if {$size >= 0.99} {
            break
        }
    }
    if {$high eq ""} {
        return ""
    }
    for {set step 0} {$step < $steps && $high - $low >= 1e-3 * $high} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$falls [expr {$sense * $middle}]]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {$sense * $high}]
}

# Test of the prediction that K falls below a limit at k
proc ::ladder::predict::falls_below {line cell frequencies limit k} {
    expr {[lindex [k_least $line $cell $frequencies $k] 0] < $limit}
}

# Bound on k in one sense, the k of least size at which K falls below a limit
proc ::ladder::predict::bound {line cell frequencies {sense 1} {limit 1.0} {steps 40}} {
    return [search_bound [list ::ladder::predict::falls_below $line $cell $frequencies $limit] $sense $steps]
}

# The amplifier as netlisted

# Size in um of a device parameter as the schematic writes it, such as 145.62u
proc ::ladder::predict::micro {value} {
    if {![regexp {^(.*)u$} $value -> number] || ![::ladder::wrdata::is_number $number]} {
        error "predict: the device parameter $value is not a size in um"
    }
    return [expr {double($number)}]
}

# Capacitance in F of a cap_cmim at a corner
proc ::ladder::predict::mim {parameters setting} {
    return [::ladder::size::mim_capacitance [micro [dict get $parameters w]] [micro [dict get $parameters l]] $setting]
}

# Resistance in ohm of an rppd at a corner
proc ::ladder::predict::rppd {parameters setting} {
    return [::ladder::size::rppd_ohms [micro [dict get $parameters w]] [micro [dict get $parameters l]] $setting]
}

# Sizes of an inductor2 spiral in um, its series inductance and its capacitance, at a temperature in C
proc ::ladder::predict::spiral_parts {parameters {temperature 27}} {
    set geometry [lmap name {w s d} {micro [dict get $parameters $name]}]
    lappend geometry [dict get $parameters nr_r]
    return [dict create geometry $geometry ls [::ladder::inductor::series_inductance {*}$geometry] \
        c [::ladder::inductor::capacitance {*}$geometry] temperature $temperature]
}

# Series impedance {re im} of a spiral at a frequency and its temperature, by the model's Tcl twin
proc ::ladder::predict::spiral_impedance {parts frequency} {
    return [::ladder::inductor::series_impedance {*}[dict get $parts geometry] $frequency [dict get $parts temperature]]
}

# Mutual inductances of the coupling cards, each {first second henries}
# A card couples the models' series inductors, so its k is taken back to a
# mutual inductance with their values. k, where given, replaces the sizes'
# coupling of the pairs as the schematic step would write it.
proc ::ladder::predict::mutuals {sizes spirals {k ""}} {
    package require ladder::amp
    package require ladder::couple
    if {$k ne ""} {
        dict set sizes coupling k_model $k
    }
    set found {}
    foreach card [::ladder::amp::couplings $sizes] {
        lassign $card first second factor
        foreach name [list $first $second] {
            if {![dict exists $spirals [regsub {^lm[0-9]+$} $name lm]]} {
                error "predict: the coupling card names $name, which is not a spiral of the amplifier"
            }
        }
        set one [dict get $spirals [regsub {^lm[0-9]+$} $first lm] ls]
        set two [dict get $spirals [regsub {^lm[0-9]+$} $second lm] ls]
        lappend found [list $first $second [expr {$factor * sqrt($one * $two)}]]
    }
    return $found
}

# Values of the amplifier at one corner, read from the devices that the schematic writes
# The cells take the tables at the bias law's current as in cell_values, but
# carry only what the gain cell's netlist holds: Lm's own capacitance at its
# ends and the cascode gate's R1 and C1. k, where given, replaces the pairs'.
proc ::ladder::predict::amplifier_values {sizes folder corner {k ""}} {
    set cell [cell_values $sizes $folder $corner]
    if {![dict exists $::ladder::size::corners $corner]} {
        error "predict: no corner $corner in the sizing's corners"
    }
    return [amplifier_values_at $sizes [dict get $::ladder::size::corners $corner] $cell $corner $k]
}

# Values of the amplifier at a setting of passives and temperature with given cell values
proc ::ladder::predict::amplifier_values_at {sizes setting cell corner {k ""}} {
    package require ladder::amp
    package require ladder::gaincell
    set stages [dict get $sizes spec stages]
    set temperature [dict get $setting temperature]

    # Index the devices of the amplifier and of its gain cell
    set devices [dict create]
    foreach device [concat [::ladder::amp::devices $sizes] [::ladder::gaincell::devices $sizes]] {
        lassign $device name symbol pins parameters
        dict set devices $name [dict create symbol $symbol parameters $parameters]
    }
    set parameters {{name symbol} {
        upvar devices devices
        if {![dict exists $devices $name]} {
            error "predict: the amplifier has no device $name"
        }
        if {[dict get $devices $name symbol] ne $symbol} {
            error "predict: $name is a [dict get $devices $name symbol], not a $symbol"
        }
        dict get $devices $name parameters
    }}

    # Take every spiral of the lines, the choke and Lm
    set spirals [dict create]
    set sections {}
    set names [list LGH1 LDH1]
    for {set index 1} {$index < $stages} {incr index} {
        lappend names LG$index LD$index
    }
    lappend names LGH2 LDH2
    foreach {gate drain} $names {
        foreach name [list $gate $drain] {
            dict set spirals [string tolower $name] [spiral_parts [apply $parameters $name inductor2] $temperature]
        }
        lappend sections [list [string tolower $gate] [string tolower $drain]]
    }
    dict set spirals lch [spiral_parts [apply $parameters LCH inductor2] $temperature]
    dict set spirals lm [spiral_parts [apply $parameters Lm inductor2] $temperature]

    # Keep only the netlist's capacitance at M1's drain and M2's source
    set half_lm [expr {[dict get $spirals lm c] / 2}]
    dict set cell c_x $half_lm
    dict set cell c_y $half_lm
    dict set cell r_gate [rppd [apply $parameters R1 rppd] $setting]
    dict set cell c_gate [mim [apply $parameters C1 cap_cmim] $setting]

    # Take the pads, which must all be alike, the feeds and the bypass
    set pad [mim [apply $parameters CP1 cap_cmim] $setting]
    for {set index 2} {$index <= $stages} {incr index} {
        if {[mim [apply $parameters CP$index cap_cmim] $setting] != $pad} {
            error "predict: the pads CP1 and CP$index differ"
        }
    }
    return [dict create stages $stages z0 [dict get $sizes spec z0_ohm] corner $corner \
        spirals $spirals sections $sections cell $cell pad $pad \
        cin [mim [apply $parameters CIN cap_cmim] $setting] cout [mim [apply $parameters COUT cap_cmim] $setting] \
        cgb [mim [apply $parameters CGB cap_cmim] $setting] \
        rg [rppd [apply $parameters RG rppd] $setting] rd [rppd [apply $parameters RD rppd] $setting] \
        mutuals [mutuals $sizes $spirals $k]]
}

# Model of the mid-band S21 at a case, whose cell current can be changed
# The passives and the lines are worked out once at a reference current,
# and each current then takes new cell values and their H matrices.
proc ::ladder::predict::gain_model {sizes folder setting} {
    variable gain_cache
    set name [::ladder::characterise::table_name [dict get $setting section] [dict get $setting temperature]]
    set table [::ladder::tables::read_table [file join $folder $name]]
    set reference [expr {[dict get $sizes m1 current_ma] * 1e-3}]
    set values [amplifier_values_at $sizes $setting \
        [cell_values_at $sizes $table $reference [dict get $setting temperature]] [dict get $setting section]]
    set frequencies {}
    lassign $::ladder::sparam::mid_band low high
    for {set frequency $low} {$frequency <= $high * (1 + 1e-9)} {set frequency [expr {$frequency + 250e6}]} {
        lappend frequencies $frequency
    }
    return [dict create sizes $sizes table $table values $values stations [stations $values $frequencies] \
        layout [layout $values]]
}

# Least S21 in dB from 1 GHz to 10 GHz of a gain model at a cell current in A
proc ::ladder::predict::mid_band_db {model current} {
    set cell [cell_values_at [dict get $model sizes] [dict get $model table] $current]
    set values [dict get $model values]
    foreach key {c_x c_y r_gate c_gate} {
        dict set cell $key [dict get $values cell $key]
    }
    dict set values cell $cell
    set least Inf
    foreach station [dict get $model stations] {
        dict set station h [cell_h [dict get $station omega] $cell]
        lassign [amplifier_point $values [dict get $model layout] $station] s11 s12 s21 s22
        set least [expr {min($least, 20 * log10(hypot(double([lindex $s21 0]), [lindex $s21 1])))}]
    }
    return $least
}

# Least cell current in A whose predicted mid-band S21 holds a level in dB
# S21 in dB is close to straight in the logarithm of the current, so a
# secant search from the guess converges in a few steps; it is bracketed,
# and it stops after a fixed count of steps without an answer.
proc ::ladder::predict::least_current {model level guess {steps 30}} {
    set low [expr {$guess * 0.7}]
    set high [expr {$guess * 1.3}]
    set below [expr {[mid_band_db $model $low] - $level}]
    set above [expr {[mid_band_db $model $high] - $level}]
    for {set widen 0} {$below > 0 && $widen < 8} {incr widen} {
        set high $low
        set above $below
        set low [expr {$low * 0.7}]
        set below [expr {[mid_band_db $model $low] - $level}]
    }
    for {set widen 0} {$above < 0 && $widen < 8} {incr widen} {
        set low $high
        set below $above
        set high [expr {$high * 1.3}]
        set above [expr {[mid_band_db $model $high] - $level}]
    }
    if {$below > 0 || $above < 0} {
        error [format "predict: no cell current from %.2f mA to %.2f mA gives a mid-band S21 of %.2f dB" \
            [expr {$low * 1e3}] [expr {$high * 1e3}] $level]
    }

    # Take the secant in log current, keeping the bracket (Illinois rule)
    set side 0
    for {set step 0} {$step < $steps} {incr step} {
        set a [expr {log($low)}]
        set b [expr {log($high)}]
        set middle [expr {exp($b - $above * ($b - $a) / ($above - $below))}]
        set value [expr {[mid_band_db $model $middle] - $level}]
        if {abs($value) < 1e-4 || ($high - $low) < 1e-6 * $high} {
            return $middle
        }
        if {$value < 0} {
            set low $middle
            set below $value
            if {$side < 0} {
                set above [expr {$above / 2}]
            }
            set side -1
        } else {
            set high $middle
            set above $value
            if {$side > 0} {
                set below [expr {$below / 2}]
            }
            set side 1
        }
    }
    error [format "predict: the least current for a mid-band S21 of %.2f dB did not settle in %d steps" $level $steps]
}

# Impedance {re im} of a cap_cmim, with the kit's series resistance
proc ::ladder::predict::mim_impedance {omega farads} {
    list $::ladder::size::mim_resistance [expr {-1.0 / ($omega * $farads)}]
}

# Cell matrix H of the gain cell with Lm taken out, {IG ID U} = H {VG VD Im}
# The nodes are G, D, M1's drain x (Lm's LB), M2's source y (Lm's LA) and
# M2's gate z behind C1 and R1 to the cascode bias, taken as AC ground. Im
# flows through Lm from y to x, and U is the voltage across Lm from LA to LB.
# With z grounded and Lm put back, H folds to cell_y.
proc ::ladder::predict::cell_h {omega cell} {
    dict with cell {}
    set y [lrepeat 5 [lrepeat 5 {0.0 0.0}]]
    set stamp {{row column value} {
        upvar 1 y y
        lset y $row $column [::ladder::matrix::add [lindex $y $row $column] $value]
    }}
    set cgs2 [expr {$cgg2 - $cgd2}]

    # M1 between G and x, with its forward capacitance Cdg as in cell_y
    apply $stamp 0 0 [jw $omega $cgg1]
    apply $stamp 0 2 [jw $omega [expr {-$cgd1}]]
    apply $stamp 2 0 [list $gm1 [expr {-$omega * $cdg1}]]
    apply $stamp 2 2 [list $gds1 [expr {$omega * ($cdd1 + $c_x)}]]

    # M2 from y to D, its gate z
    apply $stamp 1 1 [list $gds2 [expr {$omega * $cdd2}]]
    apply $stamp 1 3 [list [expr {-$gm2 - $gds2}] 0.0]
    apply $stamp 1 4 [list $gm2 [expr {-$omega * $cgd2}]]
    apply $stamp 3 3 [list [expr {$gm2 + $gds2}] [expr {$omega * ($cgs2 + $c_y)}]]
    apply $stamp 3 1 [list [expr {-$gds2}] 0.0]
    apply $stamp 3 4 [list [expr {-$gm2}] [expr {-$omega * $cgs2}]]
    apply $stamp 4 4 [jw $omega [expr {$cgs2 + $cgd2}]]
    apply $stamp 4 3 [jw $omega [expr {-$cgs2}]]
    apply $stamp 4 1 [jw $omega [expr {-$cgd2}]]

    # Cascode gate to ground through C1, and through R1 to the bias
    apply $stamp 4 4 [div {1.0 0.0} [mim_impedance $omega $c_gate]]
    apply $stamp 4 4 [list [expr {1.0 / $r_gate}] 0.0]

    # Solve the inner nodes for each of VG, VD and Im
    set inner {}
    foreach row {2 3 4} {
        lappend inner [lmap column {2 3 4} {lindex $y $row $column}]
    }
    set inverse [inverse $inner]
    set drives [list [lmap row {2 3 4} {scale [lindex $y $row 0] -1}] \
        [lmap row {2 3 4} {scale [lindex $y $row 1] -1}] {{1.0 0.0} {-1.0 0.0} {0.0 0.0}}]
    set columns {}
    foreach drive $drives port {0 1 ""} {
        set v [lmap row $inverse {
            set sum {0.0 0.0}
            foreach entry $row value $drive {
                set sum [add $sum [mul $entry $value]]
            }
            set sum
        }]
        set column {}
        foreach terminal {0 1} {
            set current {0.0 0.0}
            if {$port ne ""} {
                set current [lindex $y $terminal $port]
            }
            foreach node {2 3 4} value $v {
                set current [add $current [mul [lindex $y $terminal $node] $value]]
            }
            lappend column $current
        }
        lappend column [sub [lindex $v 1] [lindex $v 0]]
        lappend columns $column
    }
    return [lmap i {0 1 2} {lmap column $columns {lindex $column $i}}]
}

# Values of the amplifier at each frequency that do not depend on the coupling
# Each node's shunt holds the spirals' own capacitance at their ends. The
# drain line's reverse end holds RD beside the choke, whose far end lies on
# VDDL at AC ground, and the gate line's end RG in series with CGB.
proc ::ladder::predict::stations {values frequencies} {
    dict with values {}
    set found {}
    foreach frequency $frequencies {
        set omega [expr {2 * acos(-1.0) * $frequency}]
        set impedances [dict create]
        set shapes [dict create]
        dict for {name parts} $spirals {
            set geometry [dict get $parts geometry]
            if {![dict exists $shapes $geometry]} {
                dict set shapes $geometry [spiral_impedance $parts $frequency]
            }
            dict set impedances $name [dict get $shapes $geometry]
        }

        # Sum the spiral capacitance at each node
        set gate [lrepeat [expr {$stages + 2}] 0.0]
        set drain [lrepeat [expr {$stages + 2}] 0.0]
        for {set index 0} {$index <= $stages} {incr index} {
            foreach line {gate drain} name [lindex $sections $index] {
                set half [expr {[dict get $spirals $name c] / 2}]
                foreach node [list $index [expr {$index + 1}]] {
                    lset $line $node [expr {[lindex [set $line] $node] + $half}]
                }
            }
        }

        # Add the pads, the reverse end and the gate line's end
        set shunts {}
        for {set node 0} {$node <= $stages + 1} {incr node} {
            set yg [jw $omega [lindex $gate $node]]
            set yd [jw $omega [lindex $drain $node]]
            if {$node >= 1 && $node <= $stages} {
                set yd [add $yd [div {1.0 0.0} [mim_impedance $omega $pad]]]
            }
            if {$node == 0} {
                set yd [add $yd [list [expr {1.0 / $rd}] 0.0]]
                set yd [add $yd [div {1.0 0.0} [dict get $impedances lch]]]
                set yd [add $yd [jw $omega [expr {[dict get $spirals lch c] / 2}]]]
            }
            if {$node == $stages + 1} {
                set yg [add $yg [div {1.0 0.0} [add [list $rg 0.0] [mim_impedance $omega $cgb]]]]
            }
            lappend shunts [list $yg $yd]
        }
        lappend found [dict create frequency $frequency omega $omega impedances $impedances shunts $shunts \
            h [cell_h $omega $cell] cin [mim_impedance $omega $cin] cout [mim_impedance $omega $cout]]
    }
    return $found
}

# Unknowns and couplings of the chain
# The chain's unknowns are the state {VD ID VG IG} at the right end, the
# current of each Lm, and the current of any line spiral that a spiral to its
# right couples to, because the chain reaches it only later. Each of the
# latter two gets a condition of its own. Under rightward are the unknowns
# of the walk from the left end, which starts from the left end's VD and IG
# and takes the right spiral of such a pair in place of the left.
proc ::ladder::predict::layout {values} {
    dict with values {}
    set places [dict create]
    for {set index 0} {$index <= $stages} {incr index} {
        foreach name [lindex $sections $index] {
            dict set places $name $index
        }
    }
    set unknowns [dict create]
    set count 4
    for {set index 1} {$index <= $stages} {incr index} {
        dict set unknowns lm$index $count
        incr count
    }
    set rightward [dict create]
    set further 2
    for {set index 1} {$index <= $stages} {incr index} {
        dict set rightward lm$index $further
        incr further
    }
    set partners [dict create]
    foreach mutual $mutuals {
        lassign $mutual first second henries
        foreach name [list $first $second] {
            if {![dict exists $places $name] && ![dict exists $unknowns $name]} {
                error "predict: the coupling of $first and $second names $name, which the chain does not hold"
            }
        }
        if {$first eq $second} {
            error "predict: $first is coupled to itself"
        }
        dict lappend partners $first $second $henries
        dict lappend partners $second $first $henries
        if {[dict exists $places $first] && [dict exists $places $second]} {
            set left [expr {[dict get $places $first] < [dict get $places $second] ? $first : $second}]
            set right [expr {$left eq $first ? $second : $first}]
            if {[dict get $places $first] != [dict get $places $second] && ![dict exists $unknowns $left]} {
                dict set unknowns $left $count
                incr count
            }
            if {[dict get $places $first] != [dict get $places $second] && ![dict exists $rightward $right]} {
                dict set rightward $right $further
                incr further
            }
        }
    }
    return [dict create count $count unknowns $unknowns partners $partners \
        rightward [dict create count $further unknowns $rightward]]
}

# Vector of the chain's unknowns, a flat list of re im pairs, with one entry set
proc ::ladder::predict::unit {count index {value {1.0 0.0}}} {
    set vector [lrepeat [expr {2 * $count}] 0.0]
    lset vector [expr {2 * $index}] [lindex $value 0]
    lset vector [expr {2 * $index + 1}] [lindex $value 1]
    return $vector
}

# y + a x for vectors of unknowns and a complex a
proc ::ladder::predict::axpy {a x y} {
    lassign $a ar ai
    set out {}
    foreach {xr xi} $x {yr yi} $y {
        lappend out [expr {$yr + $ar * $xr - $ai * $xi}] [expr {$yi + $ar * $xi + $ai * $xr}]
    }
    return $out
}

# Add a complex value to one entry of a vector
proc ::ladder::predict::bump {vector index value} {
    set re [expr {2 * $index}]
    set im [expr {$re + 1}]
    lset vector $re [expr {[lindex $vector $re] + [lindex $value 0]}]
    lset vector $im [expr {[lindex $vector $im] + [lindex $value 1]}]
    return $vector
}

# Dot product of a vector with the solved unknowns
proc ::ladder::predict::dot {vector solution} {
    set re 0.0
    set im 0.0
    foreach {vr vi} $vector {xr xi} $solution {
        set re [expr {$re + $vr * $xr - $vi * $xi}]
        set im [expr {$im + $vr * $xi + $vi * $xr}]
    }
    list $re $im
}


# Conditions and end state of a walk along the chain at one station
# Leftward the walk runs from the right end to the left, node, section, node,
# and each element adds to the state's vectors of unknowns. Rightward it runs
# from the left end with the shunts, the cells' currents and the sections'
# drops taken off. The currents of the line spirals are kept as the walk
# meets them, so that the couplings to Lm can be closed once the whole chain
# is known. Start is the state {VD ID VG IG} where the walk begins, each a
# vector of unknowns. Returns the conditions and the state at the other end.
proc ::ladder::predict::walk {values unknowns count partners station direction start} {
    set stages [dict get $values stages]
    set sections [dict get $values sections]
    set omega [dict get $station omega]
    set impedances [dict get $station impedances]
    set shunts [dict get $station shunts]
    lassign [dict get $station h] h0 h1 h2
    set zero [lrepeat [expr {2 * $count}] 0.0]

    # Take the order of the nodes and the sign of each step
    switch -- $direction {
        leftward {
            set sign 1.0
            set nodes {}
            for {set node [expr {$stages + 1}]} {$node >= 0} {incr node -1} {
                lappend nodes $node
            }
        }
        rightward {
            set sign -1.0
            set nodes {}
            for {set node 0} {$node <= $stages + 1} {incr node} {
                lappend nodes $node
            }
        }
        default {
            error "predict: the walk runs $direction, expected leftward or rightward"
        }
    }
    set last [lindex $nodes end]
    set h0 [lmap value $h0 {scale $value $sign}]
    set h1 [lmap value $h1 {scale $value $sign}]

    lassign $start vd id vg ig
    set drops [dict create]
    set rows {}

    # Take each unknown current as a vector of its own until the walk meets it
    set currents [dict create]
    dict for {name index} $unknowns {
        dict set currents $name [unit $count $index]
    }

    foreach node $nodes {

        # Take the node's shunts and its cell
        lassign [lindex $shunts $node] yg yd
        set id [axpy [scale $yd $sign] $vd $id]
        set ig [axpy [scale $yg $sign] $vg $ig]
        if {$node >= 1 && $node <= $stages} {
            set lm [dict get $unknowns lm$node]
            set ig [bump [axpy [lindex $h0 0] $vg [axpy [lindex $h0 1] $vd $ig]] $lm [lindex $h0 2]]
            set id [bump [axpy [lindex $h1 0] $vg [axpy [lindex $h1 1] $vd $id]] $lm [lindex $h1 2]]
            dict set drops $node [bump [axpy [lindex $h2 0] $vg [axpy [lindex $h2 1] $vd $zero]] $lm [lindex $h2 2]]
        }
        if {$node == $last} {
            break
        }

        # Take the section on the far side of the node
        lassign [lindex $sections [expr {$sign > 0 ? $node - 1 : $node}]] gate drain
        foreach name [list $gate $drain] current [list $ig $id] {
            if {[dict exists $unknowns $name]} {
                lappend rows [bump $current [dict get $unknowns $name] {-1.0 0.0}]
            }
            dict set currents $name $current
        }
        foreach name [list $gate $drain] line {vg vd} {
            set drop [axpy [dict get $impedances $name] [dict get $currents $name] $zero]
            if {[dict exists $partners $name]} {
                foreach {partner henries} [dict get $partners $name] {
                    set drop [axpy [list 0.0 [expr {$omega * $henries}]] [dict get $currents $partner] $drop]
                }
            }
            set $line [axpy [list $sign 0.0] $drop [set $line]]
        }
    }

    # Close each Lm: the voltage across it is its own drop and the induced ones
    for {set index 1} {$index <= $stages} {incr index} {
        set name lm$index
        set row [bump [dict get $drops $index] [dict get $unknowns $name] [scale [dict get $impedances lm] -1]]
        if {[dict exists $partners $name]} {
            foreach {partner henries} [dict get $partners $name] {
                set row [axpy [list 0.0 [expr {-$omega * $henries}]] [dict get $currents $partner] $row]
            }
        }
        lappend rows $row
    }
    return [dict create rows $rows vd $vd id $id vg $vg ig $ig]
}

# S parameters {S11 S12 S21 S22} of the amplifier at one station
# A walk from the right end, whose state is then among the unknowns, gives
# S11, S21 and S22 for a drive at each port. S12 is taken from a second walk
# from the left end, because far above the line cutoff the first walk's
# vectors grow by orders of magnitude and the left end's IG, their product
# with the solution, cancels to rounding noise. The second walk starts from
# that IG as an unknown, so the solve returns it directly.
proc ::ladder::predict::amplifier_point {values layout station} {
    set z0 [dict get $values z0]
    set partners [dict get $layout partners]
    set zin [add [dict get $station cin] [list $z0 0.0]]
    set zout [add [dict get $station cout] [list $z0 0.0]]

    # Walk from the right end's state
    set count [dict get $layout count]
    set start [lmap index {0 1 2 3} {unit $count $index}]
    set leftward [walk $values [dict get $layout unknowns] $count $partners $station leftward $start]
    set ig [dict get $leftward ig]

    # Close the ends: the gate line's end and the reverse end are in the
    # shunts, and each port lies behind its coupling capacitor
    set rows [dict get $leftward rows]
    lappend rows [unit $count 3] [dict get $leftward id] [axpy $zin $ig [dict get $leftward vg]] \
        [bump [unit $count 0] 1 [scale $zout -1]]
    set sides {}
    foreach drive {{1.0 0.0} {0.0 0.0}} other {{0.0 0.0} {1.0 0.0}} {
        set side [lrepeat [expr {[llength $rows] - 2}] {0.0 0.0}]
        lappend side $drive $other
        lappend sides $side
    }
    if {[llength $rows] != $count} {
        error "predict: the chain has $count unknowns and [llength $rows] conditions"
    }
    lassign [::ladder::matrix::solve_rows $rows $sides] first second

    # Read the port waves, with 1 V behind Z0 at the port driven
    set out [scale [dot [unit $count 1] $first] $z0]
    set in [sub {1.0 0.0} [scale [dot $ig $first] $z0]]
    set s21 [scale $out 2]
    set s11 [sub [scale $in 2] {1.0 0.0}]
    set out [add {1.0 0.0} [scale [dot [unit $count 1] $second] $z0]]
    set s22 [sub [scale $out 2] {1.0 0.0}]

    # Walk from the left end's VD and IG, with no current into the drain
    # line and the input's source at 0 V
    set count [dict get $layout rightward count]
    set zero [lrepeat [expr {2 * $count}] 0.0]
    set start [list [unit $count 0] $zero [unit $count 1 [scale $zin -1]] [unit $count 1]]
    set rightward [walk $values [dict get $layout rightward unknowns] $count $partners $station rightward $start]

    # Drive the output, no current leaving the gate line's right end
    set rows [dict get $rightward rows]
    lappend rows [dict get $rightward ig] [axpy [scale $zout -1] [dict get $rightward id] [dict get $rightward vd]]
    if {[llength $rows] != $count} {
        error "predict: the chain from the left end has $count unknowns and [llength $rows] conditions"
    }
    set side [lrepeat [expr {$count - 1}] {0.0 0.0}]
    lappend side {1.0 0.0}
    lassign [::ladder::matrix::solve_rows $rows [list $side]] third
    set s12 [scale [lrange $third 2 3] [expr {-2.0 * $z0}]]
    return [list $s11 $s12 $s21 $s22]
}

# S parameters of the amplifier over its stations
proc ::ladder::predict::amplifier_curves {values stations} {
    set layout [layout $values]
    set curves [dict create freq {} s11 {} s12 {} s21 {} s22 {}]
    foreach station $stations {
        dict lappend curves freq [dict get $station frequency]
        foreach name {s11 s12 s21 s22} value [amplifier_point $values $layout $station] {
            dict lappend curves $name $value
        }
    }
    return $curves
}

# S parameters of the amplifier over a list of frequencies
proc ::ladder::predict::amplifier_sweep {values frequencies} {
    return [amplifier_curves $values [stations $values $frequencies]]
}


# Least K of the amplifier at a coupling k of the pairs, and the frequency where it falls
proc ::ladder::predict::amplifier_k_least {sizes values stations k} {
    dict set values mutuals [mutuals $sizes [dict get $values spirals] $k]
    return [::ladder::sparam::k_min_at [amplifier_curves $values $stations]]
}

# Test of the amplifier's prediction that K falls below a limit at k
proc ::ladder::predict::amplifier_falls {sizes values stations limit k} {
    expr {[lindex [amplifier_k_least $sizes $values $stations $k] 0] < $limit}
}

# Bound on the pairs' k in one sense for the amplifier, as bound gives it for the ideal lines
# Each bound is kept, because a process that predicts a corner again with
# another k of the pairs finds the same bounds. The search sets the pairs'
# mutual inductances itself, so the values' own are left out of the key.
proc ::ladder::predict::amplifier_bound {sizes values stations {sense 1} {limit 1.0} {steps 40}} {
    variable found_bounds
    set key [list $sizes [dict remove $values mutuals] $stations $sense $limit $steps $::ladder::sparam::stability_band]
    if {![dict exists $found_bounds $key]} {
        dict set found_bounds $key \
            [search_bound [list ::ladder::predict::amplifier_falls $sizes $values $stations $limit] $sense $steps]
    }
    return [dict get $found_bounds $key]
}

# S parameters of the netlisted amplifier from ngspice's S-parameter bench at a corner
# The bench reads the netlists of the views, the project's unless -views names
# another folder, so they must come from the same sizes. Options such as
# -views and -spec go to the bench runner.
proc ::ladder::predict::bench_curves {corner folder args} {
    variable root
    package require ladder::bench
    ::ladder::bench::run $root sparam.sp $corner $folder {*}$args
    set names {s11 s21 s12 s22}
    return [::ladder::sparam::join_sweeps [::ladder::sparam::read_wrdata [file join $folder low.txt] $names] \
        [::ladder::sparam::read_wrdata [file join $folder high.txt] $names]]
}

# Worst difference in dB of predicted from simulated S21 over the comparison band
# Both must hold the same grid. Returns the signed difference of greatest
# size, the frequency where it falls and the number of points compared.
proc ::ladder::predict::compare {predicted simulated} {
    variable compare_band
    foreach {label curves} [list predicted $predicted simulated $simulated] {
        if {[catch {::ladder::sparam::check $curves s21} message]} {
            error "predict: the $label curves cannot be compared, $message"
        }
    }
    set frequencies [dict get $simulated freq]
    if {[llength [dict get $predicted freq]] != [llength $frequencies]} {
        error "predict: the predicted curves hold [llength [dict get $predicted freq]] points and the simulated [llength $frequencies]"
    }
    foreach mine [dict get $predicted freq] theirs $frequencies {
        if {abs($mine - $theirs) > 1e-6 * abs($theirs)} {
            error "predict: the predicted curves have $mine Hz where the simulated have $theirs Hz"
        }
    }
    set indices [::ladder::sparam::band $simulated {*}$compare_band "the S21 comparison"]
    set worst ""
    set where ""
    foreach index $indices {
        set difference [expr {[::ladder::sparam::db [lindex [dict get $predicted s21] $index]] \
            - [::ladder::sparam::db [lindex [dict get $simulated s21] $index]]}]
        if {$worst eq "" || abs($difference) > abs($worst)} {
            set worst $difference
            set where [lindex $frequencies $index]
        }
    }
    return [dict create worst_db $worst freq_hz $where points [llength $indices]]
}

# Curves of a sweep as the CSV's columns, S-parameters in dB and Rollett K
proc ::ladder::predict::plot_columns {curves} {
    ::ladder::sparam::check $curves {s11 s12 s21 s22}
    set columns [dict create freq_hz [dict get $curves freq] s21_db {} s11_db {} s22_db {} k {}]
    foreach frequency [dict get $curves freq] s11 [dict get $curves s11] s12 [dict get $curves s12] \
            s21 [dict get $curves s21] s22 [dict get $curves s22] {
        if {[catch {list [::ladder::sparam::db $s21] [::ladder::sparam::db $s11] [::ladder::sparam::db $s22] \
                [::ladder::sparam::rollett $s11 $s12 $s21 $s22]} values]} {
            error [format "%s at %g GHz, so the curves cannot be plotted" $values [expr {$frequency / 1e9}]]
        }
        foreach name {s21_db s11_db s22_db k} value $values {
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Text made safe for SVG
proc ::ladder::predict::escape {text} {
    string map {& &amp; < &lt; > &gt; \" &quot;} $text
}

# Plot of S-parameters in dB over Rollett K against a logarithmic frequency axis, as SVG
# Sources is a list of a label and the columns of plot_columns for each source,
# and names picks the dB columns. Each quantity keeps its colour, and the
# sources are told apart by their dash.
proc ::ladder::predict::svg_text {sources title {names {s21_db s11_db s22_db}}} {
    set width 720
    set height 580
    set left 70
    set right 20
    set top 40
    set plot_w [expr {$width - $left - $right}]
    set fmin 1e7
    set fmax 6e10
    set panels [dict create \
        db [dict create top $top height 300 low -40.0 high 20.0 step 10.0 unit " dB" title "S-parameters"] \
        k [dict create top [expr {$top + 320}] height 160 low -1.0 high 7.0 step 1.0 unit "" title "Rollett K"]]
    set bottom [expr {$top + 320 + 160}]
    set colors [dict create s21_db #1f5fbf s11_db #c0392b s22_db #2e8b57 k #7b3fa0]
    set dashes {"" "7,4" "2,3"}
    set x_of {{frequency} {
        upvar 1 left left plot_w plot_w fmin fmin fmax fmax
        expr {$left + $plot_w * log10($frequency / $fmin) / log10($fmax / $fmin)}
    }}

    # Clip a value to its panel, because K reaches 1e7 at the ends of the grid
    set y_of {{panel value} {
        dict with panel {}
        set value [expr {max($low, min($high, $value))}]
        expr {$top + $height * ($high - $value) / ($high - $low)}
    }}

    # Check every source before anything is written
    if {[llength $sources] == 0 || [llength $sources] % 2 != 0} {
        error "predict: the plot '$title' needs a label and columns for each source"
    }
    foreach {label columns} $sources {
        set count ""
        foreach name [list freq_hz {*}$names k] {
            if {[catch {dict exists $columns $name} found] || !$found} {
                error "predict: the $label curves have no $name column, so the plot '$title' cannot be drawn"
            }
            set values [dict get $columns $name]
            if {$count eq ""} {
                set count [llength $values]
            } elseif {[llength $values] != $count} {
                error "predict: the $label column $name holds [llength $values] points and freq_hz holds $count"
            }
            foreach value $values {
                if {![::ladder::wrdata::is_number $value]} {
                    error "predict: the $label column $name holds $value, which is not a number"
                }
            }
        }
        set inside 0
        foreach frequency [dict get $columns freq_hz] {
            if {$frequency >= $fmin && $frequency <= $fmax} {
                incr inside
            }
        }
        if {$inside < 2} {
            error "predict: the $label curves have $inside points from 10 MHz to 60 GHz and at least 2 are needed"
        }
    }

    set parts [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"sans-serif\" font-size=\"12\">" \
        "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>" \
        "<text x=\"$left\" y=\"24\" font-size=\"14\">[escape $title]</text>"]

    # Draw the frequency grid through both panels
    foreach frequency {1e7 1e8 1e9 1e10} label {"10 MHz" "100 MHz" "1 GHz" "10 GHz"} {
        set x [apply $x_of $frequency]
        dict for {panel_name panel} $panels {
            set panel_top [dict get $panel top]
            lappend parts [format "<line x1=\"%.1f\" y1=\"%d\" x2=\"%.1f\" y2=\"%d\" stroke=\"#ccc\"/>" \
                $x $panel_top $x [expr {$panel_top + [dict get $panel height]}]]
        }
        lappend parts [format "<text x=\"%.1f\" y=\"%d\" text-anchor=\"middle\">%s</text>" $x [expr {$bottom + 18}] $label]
    }
    lappend parts [format "<text x=\"%.1f\" y=\"%d\" text-anchor=\"middle\">frequency</text>" \
        [expr {$left + $plot_w / 2.0}] [expr {$bottom + 40}]]

    # Draw each panel's axis, the K panel with its line at K = 1
    dict for {panel_name panel} $panels {
        set panel_top [dict get $panel top]
        set panel_height [dict get $panel height]
        lappend parts "<g class=\"axis-$panel_name\">" \
            [format "<rect x=\"%d\" y=\"%d\" width=\"%d\" height=\"%d\" fill=\"none\" stroke=\"#888\"/>" \
                $left $panel_top $plot_w $panel_height]
        for {set value [dict get $panel low]} {$value <= [dict get $panel high]} {set value [expr {$value + [dict get $panel step]}]} {
            set y [apply $y_of $panel $value]
            lappend parts [format "<line x1=\"%d\" y1=\"%.1f\" x2=\"%d\" y2=\"%.1f\" stroke=\"#ccc\"/>" $left $y [expr {$left + $plot_w}] $y] \
                [format "<text x=\"%d\" y=\"%.1f\" text-anchor=\"end\">%g%s</text>" [expr {$left - 6}] [expr {$y + 4}] \
                    $value [dict get $panel unit]]
        }
        set middle [expr {$panel_top + $panel_height / 2.0}]
        lappend parts [format "<text x=\"16\" y=\"%.1f\" text-anchor=\"middle\" transform=\"rotate(-90 16 %.1f)\">%s</text>" \
            $middle $middle [dict get $panel title]]
        if {$panel_name eq "k"} {
            set y [apply $y_of $panel 1.0]
            lappend parts [format "<line class=\"k-one\" x1=\"%d\" y1=\"%.1f\" x2=\"%d\" y2=\"%.1f\" stroke=\"black\" stroke-dasharray=\"5,3\"/>" \
                $left $y [expr {$left + $plot_w}] $y]
        }
        lappend parts "</g>"
    }

    # Draw each curve of each source with its legend entry
    set place [expr {$left + 10}]
    set index 0
    foreach {label columns} $sources {
        set dash [lindex $dashes [expr {$index % [llength $dashes]}]]
        set dash_attribute [expr {$dash eq "" ? "" : " stroke-dasharray=\"$dash\""}]
        foreach name [list {*}$names k] {
            set panel [dict get $panels [expr {$name eq "k" ? "k" : "db"}]]
            set color [expr {[dict exists $colors $name] ? [dict get $colors $name] : "#555"}]
            set points {}
            foreach frequency [dict get $columns freq_hz] value [dict get $columns $name] {
                if {$frequency < $fmin || $frequency > $fmax} {
                    continue
                }
                lappend points [format "%.1f,%.1f" [apply $x_of $frequency] [apply $y_of $panel $value]]
            }
            lappend parts "<polyline class=\"curve\" data-name=\"$name\" data-source=\"[escape $label]\" fill=\"none\" stroke=\"$color\" stroke-width=\"1.5\"$dash_attribute points=\"[join $points { }]\"/>"

            # Name the source in the legend only when there is more than one
            set text [string toupper [string map {_db ""} $name]]
            if {[llength $sources] > 2} {
                append text " $label"
            }
            set y [expr {$top + 16}]
            lappend parts [format "<line x1=\"%d\" y1=\"%d\" x2=\"%d\" y2=\"%d\" stroke=\"%s\" stroke-width=\"1.5\"%s/>" \
                    $place [expr {$y - 4}] [expr {$place + 20}] [expr {$y - 4}] $color $dash_attribute] \
                [format "<text x=\"%d\" y=\"%d\" fill=\"%s\">%s</text>" [expr {$place + 24}] $y $color [escape $text]]
            incr place [expr {34 + 7 * [string length $text]}]
        }
        incr index
    }
    lappend parts "</svg>"
    return "[join $parts "\n"]\n"
}

# Write the plot to a file
proc ::ladder::predict::write_svg {path sources title {names {s21_db s11_db s22_db}}} {
    package require ladder::files
    ::ladder::files::write_text $path [svg_text $sources $title $names]
    return $path
}

# Command line of the step
proc ::ladder::predict::main {arguments} {
    variable root
    set options [list \
        [list sizes.arg [file join $root build size dist_amp.tcl] "sizes file"] \
        [list tables.arg [file join $root tables] "folder of the characterisation tables"] \
        {corner.arg "tt" "corner of the tables"} \
        {k.arg "" "coupling factor of every coupled pair, the sizes' own by default"} \
        [list out.arg [file join $root build predict] "folder for the curve and the plot"] \
        {bench.arg "" "folder for an ngspice run of the S-parameter bench to plot beside the prediction, none by default"} \
        {views.arg "" "folder of the netlists and testbenches that the bench runs on, the project by default"} \
        {spec.arg "" "specification whose supplies the bench takes, spec/dist_amp.spec by default"}]
    array set given [::cmdline::getoptions arguments $options "predict ?options?"]
    if {[llength $arguments] > 0} {
        error "predict: unknown argument $arguments"
    }
    if {$given(k) ne "" && (![regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?$} $given(k)] || $given(k) <= -1 || $given(k) >= 1)} {
        error "predict: k = $given(k) must be a decimal number between -1 and 1"
    }
    package require ladder::files
    set sizes [::ladder::check::read_sizes $given(sizes)]
    set values [amplifier_values $sizes $given(tables) $given(corner) $given(k)]
    if {$given(k) eq ""} {
        set given(k) [dict get $sizes coupling k_model]
    }
    set given(k) [format %.4g $given(k)]
    set frequencies [grid]
    set stations [stations $values $frequencies]

    set curves [amplifier_curves $values $stations]
    set figures [::ladder::sparam::figures $curves]
    set csv [file join $given(out) $given(corner)_s21.csv]
    set svg [file join $given(out) $given(corner)_s21.svg]

    # Plot the prediction alone, or S21 and K beside ngspice's
    # The files are written once everything has run, so that a failed bench
    # leaves no curve behind for make to take as built.
    set written [list $csv [::ladder::sparam::csv_text $curves]]
    if {$given(bench) eq ""} {
        lappend written $svg [svg_text [list prediction [plot_columns $curves]] \
            "Predicted S-parameters and K of dist_amp, $given(corner), k $given(k)"]
    } else {
        puts "predict: $given(corner), running the S-parameter bench in $given(bench)"
        set options {}
        foreach name {views spec} {
            if {$given($name) ne ""} {
                lappend options -$name $given($name)
            }
        }
        set simulated [bench_curves $given(corner) $given(bench) {*}$options]
        set comparison [compare $curves $simulated]
        lappend written [file join $given(out) $given(corner)_ngspice.csv] [::ladder::sparam::csv_text $simulated]
        lappend written $svg [svg_text [list prediction [plot_columns $curves] ngspice [plot_columns $simulated]] \
            "Predicted and ngspice S21 and K of dist_amp, $given(corner), k $given(k)" s21_db]
        puts [format "predict: %s, predicted S21 less ngspice's from 1 GHz to 20 GHz: worst %+.2f dB at %.2f GHz over %d points" \
            $given(corner) [dict get $comparison worst_db] [expr {[dict get $comparison freq_hz] / 1e9}] \
            [dict get $comparison points]]
    }

    set beyond [expr {[dict get $figures bw_beyond] ? "beyond " : ""}]
    puts [format "predict: %s, k %g: mid-band S21 %.2f dB, bandwidth %s%.2f GHz, S11 %.1f dB, S22 %.1f dB, least K %.3f" \
        $given(corner) $given(k) [dict get $figures s21_mid_db] $beyond [dict get $figures bw_3db_ghz] \
        [dict get $figures s11_max_db] [dict get $figures s22_max_db] [dict get $figures k_min]]

    # Print the bounds on k in both senses, for K of 1 and of 1.2
    foreach limit {1.0 1.2} {
        set found {}
        foreach sense {1 -1} {
            set edge [amplifier_bound $sizes $values $stations $sense $limit]
            if {$edge eq ""} {
                lappend found [format "none in the %s sense up to 0.99" [expr {$sense > 0 ? "positive" : "negative"}]]
            } else {
                lassign [amplifier_k_least $sizes $values $stations $edge] least frequency
                lappend found [format "%+.4f (least K %.3f at %.2f GHz)" $edge $least [expr {$frequency / 1e9}]]
            }
        }
        puts [format "predict: %s, bound on k for K %g from 10 MHz to 60 GHz: %s and %s" \
            $given(corner) $limit {*}$found]
    }
    ::ladder::files::write_all $written
    puts "predict: wrote [join [dict keys $written] {, }]"
}

package provide ladder::predict 0.1
