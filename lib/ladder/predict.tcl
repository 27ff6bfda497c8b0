# Transmission-matrix prediction of S21

package require cmdline
package require ladder::matrix
package require ladder::tables
package require ladder::check
package require ladder::sparam
package require ladder::characterise

namespace eval ::ladder::predict {
    namespace export cell_y chain network sweep grid bound main
    namespace import ::ladder::matrix::*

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
    set m1 [dict get $sizes m1]
    set width [dict get $m1 w_um]
    set length [dict get $m1 l_um]
    set density [expr {[dict get $budget current_ma] * 1e3 / $width}]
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
        rm [dict get $lm r_ohm] \
        c_x [expr {[dict get $sizes lm midpoint_wiring_ff] * 1e-15 + $c_lm}] \
        c_y $c_lm]
}

# Line values from the sizes: series L and R, and tap capacitance beside the cells
proc ::ladder::predict::line_values {sizes} {
    set lines [dict get $sizes lines]
    set spiral [dict get $lines spiral]
    set half [dict get $lines half_spiral]
    set wiring [expr {[dict get $lines tap_wiring_ff] * 1e-15}]
    set tap_gate [expr {[dict get $spiral c_ff] * 1e-15 + $wiring}]
    set tap_drain [expr {$tap_gate + [dict get $lines pad_ff] * 1e-15}]
    return [dict create \
        stages [dict get $sizes spec stages] z0 [dict get $sizes spec z0_ohm] \
        lg [expr {[dict get $lines lg_ph] * 1e-12}] ld [expr {[dict get $lines ld_ph] * 1e-12}] \
        r [dict get $spiral r_ohm] \
        lg_half [expr {[dict get $lines lg_ph] * 1e-12 / 2}] ld_half [expr {[dict get $lines ld_ph] * 1e-12 / 2}] \
        r_half [dict get $half r_ohm] \
        tap_gate $tap_gate tap_drain $tap_drain \
        k [expr {[dict exists $sizes coupling] ? [dict get $sizes coupling k_model] : 0.0}] \
        k_half [expr {[dict exists $sizes coupling] ? [dict get $sizes coupling k_half] : 0.0}]]
}

# Transmission matrix of the whole amplifier, state {VD ID VG IG} left of right
# T is H A B A ... B A H, so each column of T is a unit vector taken through
# the element matrices from the right. Every element touches only two rows,
# which keeps this far cheaper than full 4x4 products.
proc ::ladder::predict::chain {omega line y} {
    dict with line {}
    lassign [lindex $y 0] y11 y12
    lassign [lindex $y 1] y21 y22
    lassign $y11 y11r y11i
    lassign $y12 y12r y12i
    lassign $y21 y21r y21i
    lassign $y22 y22r y22i
    set y11i [expr {$y11i + $omega * $tap_gate}]
    set y22i [expr {$y22i + $omega * $tap_drain}]

    # Elements from the right: half section, then cell and full section pairs
    # Each section is {R, drain reactance, gate reactance, mutual reactance}.
    set half [list $r_half [expr {$omega * $ld_half}] [expr {$omega * $lg_half}] \
        [expr {$omega * $k_half * sqrt($lg_half * $ld_half)}]]
    set full [list $r [expr {$omega * $ld}] [expr {$omega * $lg}] [expr {$omega * $k * sqrt($lg * $ld)}]]
    set elements [list $half cell]
    for {set stage 1} {$stage < $stages} {incr stage} {
        lappend elements $full cell
    }
    lappend elements $half

    set columns {}
    foreach unit {0 1 2 3} {
        set v [lrepeat 8 0.0]
        lset v [expr {2 * $unit}] 1.0
        lassign $v vdr vdi idr idi vgr vgi igr igi
        foreach element [lreverse $elements] {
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

# S parameters of the amplifier between 50-ohm ports, the lines ended in Z0
# The input drives the gate line's left end, the output is the drain line's
# right end, RD ends the drain line on the left and RG the gate line on the
# right. The right-end conditions VD = Z0 ID + b1 and VG = Z0 IG leave two
# unknowns, ID and IG at the right end, which the left-end conditions fix.
proc ::ladder::predict::network {transfer z0} {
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

    # Drive the input with 1 V behind Z0, then the output
    set results {}
    foreach {b1 source} {0.0 1.0 1.0 0.0} {
        set right_drain [scale $coefficient(drain,b1) [expr {-$b1}]]
        set right_gate [sub [list $source 0.0] [scale $coefficient(gate,b1) $b1]]
        set id [div [sub [mul $right_drain $coefficient(gate,ig)] [mul $coefficient(drain,ig) $right_gate]] $determinant]
        set ig [div [sub [mul $coefficient(drain,id) $right_gate] [mul $right_drain $coefficient(gate,id)]] $determinant]
        set vd [add [list $b1 0.0] [mul $zz $id]]
        set vg [mul $zz $ig]
        set x [list $vd $id $vg $ig]
        set left {}
        foreach i {2 3} {
            set sum {0.0 0.0}
            for {set j 0} {$j < 4} {incr j} {
                set sum [add $sum [mul [lindex $transfer $i $j] [lindex $x $j]]]
            }
            lappend left $sum
        }
        lappend results [list $vd $id $left]
    }

    lassign [lindex $results 0] vd id left
    set s21 [scale $vd 2]
    set zin [div [lindex $left 0] [lindex $left 1]]
    set s11 [div [sub $zin $zz] [add $zin $zz]]
    lassign [lindex $results 1] vd id left
    set s12 [scale [lindex $left 0] 2]
    set zout [div $vd [scale $id -1]]
    set s22 [div [sub $zout $zz] [add $zout $zz]]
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
        lassign [network [chain $omega $line $y] [dict get $line z0]] s11 s12 s21 s22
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
proc ::ladder::predict::write_svg {path sources title {names {s21_db s11_db s22_db}}} {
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
        error "predict: the plot $path needs a label and columns for each source"
    }
    foreach {label columns} $sources {
        set count ""
        foreach name [list freq_hz {*}$names k] {
            if {[catch {dict exists $columns $name} found] || !$found} {
                error "predict: the $label curves have no $name column, so $path cannot be drawn"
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

    file mkdir [file dirname $path]
    set file [open $path w]
    puts $file [join $parts "\n"]
    close $file
    return $path
}

# Command line of the step
proc ::ladder::predict::main {arguments} {
    set options {
        {sizes.arg "build/size/dist_amp.tcl" "sizes file"}
        {tables.arg "tables" "folder of the characterisation tables"}
        {corner.arg "tt" "corner of the tables"}
        {k.arg "" "coupling factor of every coupled pair, the sizes' own by default"}
        {out.arg "build/predict" "folder for the curve and the plot"}
    }
    array set given [::cmdline::getoptions arguments $options "predict ?options?"]
    if {[llength $arguments] > 0} {
        error "predict: unknown argument $arguments"
    }
    if {$given(k) ne "" && (![regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?$} $given(k)] || $given(k) <= -1 || $given(k) >= 1)} {
        error "predict: k = $given(k) must be a decimal number between -1 and 1"
    }
    set sizes [::ladder::check::read_sizes $given(sizes)]
    set cell [cell_values $sizes $given(tables) $given(corner)]
    set line [line_values $sizes]
    if {$given(k) ne ""} {
        dict set line k $given(k)
    }
    set given(k) [format %.4g [dict get $line k]]
    set frequencies [grid]

    set curves [sweep $line $cell $frequencies]
    set figures [::ladder::sparam::figures $curves]
    set csv [file join $given(out) $given(corner)_s21.csv]
    set svg [file join $given(out) $given(corner)_s21.svg]
    file mkdir $given(out)
    ::ladder::sparam::write_csv $csv $curves
    write_svg $svg [list prediction [plot_columns $curves]] "Predicted S-parameters and K of dist_amp, $given(corner), k $given(k)"

    set beyond [expr {[dict get $figures bw_beyond] ? "beyond " : ""}]
    puts [format "predict: %s, k %g: mid-band S21 %.2f dB, bandwidth %s%.2f GHz, S11 %.1f dB, S22 %.1f dB, least K %.3f" \
        $given(corner) $given(k) [dict get $figures s21_mid_db] $beyond [dict get $figures bw_3db_ghz] \
        [dict get $figures s11_max_db] [dict get $figures s22_max_db] [dict get $figures k_min]]

    # Print the bounds on k in both senses, for K of 1 and of 1.2
    foreach limit {1.0 1.2} {
        set found {}
        foreach sense {1 -1} {
            set edge [bound $line $cell $frequencies $sense $limit]
            if {$edge eq ""} {
                lappend found [format "none in the %s sense up to 0.99" [expr {$sense > 0 ? "positive" : "negative"}]]
            } else {
                lassign [k_least $line $cell $frequencies $edge] least frequency
                lappend found [format "%+.4f (least K %.3f at %.2f GHz)" $edge $least [expr {$frequency / 1e9}]]
            }
        }
        puts [format "predict: %s, bound on k for K %g from 10 MHz to 60 GHz: %s and %s" \
            $given(corner) $limit {*}$found]
    }
    puts "predict: wrote $csv and $svg"
}

package provide ladder::predict 0.1
