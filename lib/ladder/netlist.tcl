# Ideal-line netlist of the amplifier

package require ladder::predict
package require ladder::size
package require ladder::inductor

namespace eval ::ladder::netlist {
    namespace export ideal

    # Bias of the study: cascode gate and drain-line supply in V
    variable vcas 1.3
    variable coupling 1e-6
}

# Cards of one line inductor L from a to b, named lNAME so that K cards find it
# With the constant loss, R follows L. With the model's, R is the metal's DC
# resistance and a resistor of twice the rest beside an inductor that puts
# its corner at 20 GHz, as in models/inductor2.spice, and L gives back the
# reactance that the pair adds there at 27 C. The cards carry no temperature
# coefficient, so the metal and the pair are written at the deck's
# temperature in C, as the model's coefficients would give them.
proc ::ladder::netlist::series {name a b l r spiral loss {temperature 27}} {
    switch -- $loss {
        constant {
            return [list [format "l$name $a ${name}m %.6g" $l] [format "r$name ${name}m $b %.6g" $r]]
        }
        model {
            set omega [expr {2 * acos(-1.0) * 20e9}]
            set geometry [::ladder::size::spiral_geometry $spiral]
            set rdc [::ladder::inductor::dc_resistance {*}$geometry $temperature]
            set extra [::ladder::inductor::added_resistance {*}$geometry $temperature]
            set held [::ladder::inductor::added_resistance {*}$geometry]
            return [list [format "l$name $a ${name}m %.6g" [expr {$l - $held / $omega}]] \
                [format "r$name ${name}m ${name}n %.6g" $rdc] [format "rp$name ${name}n $b %.6g" [expr {2 * $extra}]] \
                [format "lp$name ${name}n $b %.6g" [expr {2 * $extra / $omega}]]]
        }
        default {
            error "netlist: no line loss $loss, only constant or model"
        }
    }
}

# Deck of the amplifier with ideal L, C, R and K and real sg13_lv_nmos cells
# The line, cell and coupling values are those of the prediction, so that the
# two see the same circuit. Options: lm (1 keeps Lm, 0 shorts it), k, and the
# names of the two wrdata files. k_half, where given, replaces the sizes'
# coupling of the half sections. feed, where given, is a list of cards that
# take the place of the ideal supply, RD and current feed; they must hold the
# node vdl and tie the reverse end din to it. vgb and vcas, where given,
# replace the gate and cascode bias, libs adds .lib cards, and sense 1 puts a
# zero-volt source vsN under each M1 so that the cell currents can be read.
# loss model gives each line inductor the inductor2 model's resistance, which
# falls to the metal's at DC, in place of the constant R of Q = 20 at 20 GHz
# that the prediction takes (loss constant).
proc ::ladder::netlist::ideal {sizes folder corner options} {
    variable vcas
    variable coupling
    set cell [::ladder::predict::cell_values $sizes $folder $corner]
    set temperature [dict get $sizes budgets $corner temperature]
    set line [::ladder::predict::line_values $sizes $temperature]
    set m1 [dict get $sizes m1]
    set stages [dict get $line stages]
    set z0 [dict get $line z0]
    set k [dict get $options k]
    if {[dict exists $options k_half]} {
        dict set line k_half [dict get $options k_half]
    }
    set keep_lm [dict get $options lm]
    set budget [dict get $sizes budgets $corner]
    foreach {key value} [list loss constant feed "" vgb [dict get $budget vgs_v] vcas $vcas libs {} sense 0] {
        if {![dict exists $options $key]} {
            dict set options $key $value
        }
    }
    set device [format "sg13_lv_nmos w=%gu l=%gu ng=%d" [dict get $m1 w_um] [dict get $m1 l_um] [dict get $m1 ng]]

    set lines [list "Ideal-line dist_amp, $corner, Lm [expr {$keep_lm ? "kept" : "shorted"}], k $k" \
        ".lib cornerMOSlv.lib [dict get $budget section]" {*}[dict get $options libs] ".temp [dict get $budget temperature]" ""]

    # Supplies and bias
    lappend lines "* Supplies and bias"
    if {[dict get $options feed] eq ""} {
        lappend lines "vdl vdl 0 dc [dict get $sizes spec vdrain_v]" \
            "rd din vdl $z0" \
            [format "ipfeed vdl din dc %.6g" [expr {$stages * [dict get $budget current_ma] * 1e-3 \
                - $::ladder::size::rd_drop / $z0}]]
    } else {
        lappend lines {*}[dict get $options feed]
    }
    lappend lines [format "vgb vgb 0 dc %.4f" [dict get $options vgb]] \
        "rg gout vgb $z0" \
        "vcas cas 0 dc [dict get $options vcas]" ""

    # Ports, each behind a large coupling capacitor
    lappend lines "* Ports" \
        "vp1 p1 0 dc 0 ac 1 portnum 1 z0 $z0" "cin p1 gin $coupling" \
        "vp2 p2 0 dc 0 ac 0 portnum 2 z0 $z0" "cout dout p2 $coupling" ""

    # Half sections at both ends
    set model [dict get $options loss]
    set half [dict get $sizes lines half_spiral]
    set full [dict get $sizes lines spiral]
    lappend lines "* Half sections" \
        {*}[series gh1 gin g1 [dict get $line lg_half] [dict get $line r_half] $half $model $temperature] \
        {*}[series dh1 din d1 [dict get $line ld_half] [dict get $line r_half] $half $model $temperature] \
        {*}[series gh2 g$stages gout [dict get $line lg_half] [dict get $line r_half] $half $model $temperature] \
        {*}[series dh2 d$stages dout [dict get $line ld_half] [dict get $line r_half] $half $model $temperature]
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
            {*}[series g$index g$index g$next [dict get $line lg] [dict get $line r] $full $model $temperature] \
            {*}[series d$index d$index d$next [dict get $line ld] [dict get $line r] $full $model $temperature]
        if {$k != 0} {
            lappend lines [format "k$index lg$index ld$index %.6g" $mutual_k]
        }
    }
    lappend lines ""

    # Taps and cells
    lappend lines "* Taps and gain cells"
    for {set index 1} {$index <= $stages} {incr index} {
        set source [expr {[dict get $options sense] ? "s$index" : "0"}]
        lappend lines \
            [format "cgt$index g$index 0 %.6g" [dict get $line tap_gate]] \
            [format "cdt$index d$index 0 %.6g" [dict get $line tap_drain]] \
            "xm1_$index x$index g$index $source 0 $device"
        if {[dict get $options sense]} {
            lappend lines "vs$index s$index 0 dc 0"
        }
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
