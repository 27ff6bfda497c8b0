# Ideal-line netlist of the amplifier

package require ladder::predict

namespace eval ::ladder::netlist {
    namespace export ideal

    # Bias of the study: cascode gate and drain-line supply in V
    variable vcas 1.3
    variable coupling 1e-6
}

# Deck of the amplifier with ideal L, C, R and K and real sg13_lv_nmos cells
# The line, cell and coupling values are those of the prediction, so that the
# two see the same circuit. Options: lm (1 keeps Lm, 0 shorts it), k, and the
# names of the two wrdata files. k_half, where given, replaces the sizes'
# coupling of the half sections.
proc ::ladder::netlist::ideal {sizes folder corner options} {
    variable vcas
    variable coupling
    set line [::ladder::predict::line_values $sizes]
    set cell [::ladder::predict::cell_values $sizes $folder $corner]
    set m1 [dict get $sizes m1]
    set stages [dict get $line stages]
    set z0 [dict get $line z0]
    set k [dict get $options k]
    if {[dict exists $options k_half]} {
        dict set line k_half [dict get $options k_half]
    }
    set keep_lm [dict get $options lm]
    set budget [dict get $sizes budgets $corner]
    set device [format "sg13_lv_nmos w=%gu l=%gu ng=%d" [dict get $m1 w_um] [dict get $m1 l_um] [dict get $m1 ng]]

    set lines [list "Ideal-line dist_amp, $corner, Lm [expr {$keep_lm ? "kept" : "shorted"}], k $k" \
        ".lib cornerMOSlv.lib [dict get $budget section]" ".temp [dict get $budget temperature]" ""]

    # Supplies and bias
    lappend lines "* Supplies and bias" \
        "vdl vdl 0 dc [dict get $sizes spec vdrain_v]" \
        "rd din vdl $z0" \
        [format "ipfeed vdl din dc %.6g" [expr {[dict get $sizes feed pfeed_current_ma] * 1e-3}]] \
        [format "vgb vgb 0 dc %.4f" [dict get $budget vgs_v]] \
        "rg gout vgb $z0" \
        "vcas cas 0 dc $vcas" ""

    # Ports, each behind a large coupling capacitor
    lappend lines "* Ports" \
        "vp1 p1 0 dc 0 ac 1 portnum 1 z0 $z0" "cin p1 gin $coupling" \
        "vp2 p2 0 dc 0 ac 0 portnum 2 z0 $z0" "cout dout p2 $coupling" ""

    # Half sections at both ends
    lappend lines "* Half sections" \
        [format "lgh1 gin gh1 %.6g" [dict get $line lg_half]] [format "rgh1 gh1 g1 %.6g" [dict get $line r_half]] \
        [format "ldh1 din dh1 %.6g" [dict get $line ld_half]] [format "rdh1 dh1 d1 %.6g" [dict get $line r_half]] \
        [format "lgh2 g$stages gh2 %.6g" [dict get $line lg_half]] [format "rgh2 gh2 gout %.6g" [dict get $line r_half]] \
        [format "ldh2 d$stages dh2 %.6g" [dict get $line ld_half]] [format "rdh2 dh2 dout %.6g" [dict get $line r_half]]
    if {[dict get $line k_half] != 0} {
        lappend lines [format "kh1 lgh1 ldh1 %.6g" [dict get $line k_half]] [format "kh2 lgh2 ldh2 %.6g" [dict get $line k_half]]
    }
    lappend lines ""

    # Full sections, each pair coupled
    lappend lines "* Full sections"
    set mutual_k [expr {$k}]
    for {set index 1} {$index < $stages} {incr index} {
        set next [expr {$index + 1}]
        lappend lines \
            [format "lg$index g$index gs$index %.6g" [dict get $line lg]] [format "rgs$index gs$index g$next %.6g" [dict get $line r]] \
            [format "ld$index d$index ds$index %.6g" [dict get $line ld]] [format "rds$index ds$index d$next %.6g" [dict get $line r]]
        if {$k != 0} {
            lappend lines [format "k$index lg$index ld$index %.6g" $mutual_k]
        }
    }
    lappend lines ""

    # Taps and cells
    lappend lines "* Taps and gain cells"
    for {set index 1} {$index <= $stages} {incr index} {
        lappend lines \
            [format "cgt$index g$index 0 %.6g" [dict get $line tap_gate]] \
            [format "cdt$index d$index 0 %.6g" [dict get $line tap_drain]] \
            "xm1_$index x$index g$index 0 0 $device"
        if {$keep_lm} {
            lappend lines \
                [format "lm$index x$index xm$index %.6g" [dict get $cell lm]] \
                [format "rm$index xm$index y$index %.6g" [dict get $cell rm]] \
                [format "cx$index x$index 0 %.6g" [dict get $cell c_x]] \
                [format "cy$index y$index 0 %.6g" [dict get $cell c_y]] \
                "xm2_$index d$index cas y$index 0 $device"
        } else {
            lappend lines \
                [format "cx$index x$index 0 %.6g" [expr {[dict get $cell c_x] + [dict get $cell c_y]}]] \
                "xm2_$index d$index cas x$index 0 $device"
        }
    }
    lappend lines ""

    # S parameters on the bench's grid
    lappend lines ".control" "set num_threads=1" {*}[dict get $options control] ".endc" ".end"
    return [join $lines "\n"]
}

package provide ladder::netlist 0.1
