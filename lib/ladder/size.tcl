# Line and cell sizing

package require cmdline
package require ladder::spec
package require ladder::tables
package require ladder::inductor
package require ladder::characterise

namespace eval ::ladder::size {
    namespace export size spiral_for main write_sizes

    # Find the project root from this file, never from the current folder
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Cutoff of each line against the target bandwidth, and the design's share of it
    variable fc_ratio 1.5
    variable cg_fill 0.97

    # rppd against its typical value at 27 C, by corner and temperature
    # An ngspice operating point of a 2 um by 20 um rppd at each section of
    # the kit's cornerRES.lib gave these, 2619.5 ohm at res_typ and 27 C.
    variable rppd_ratio {
        typ {-40 0.99139 27 1.0 85 1.01032}
        bcs {-40 0.89367 27 0.90134 85 0.91055}
        wcs {-40 1.08911 27 1.09867 85 1.11009}
    }

    # Corners of the sizing, with their tables, rppd and npn13G2 corners and supply
    variable corners {
        tt        {section mos_tt temperature 27  rppd typ hbt typ supply 1.0}
        slow_hot  {section mos_ss temperature 85  rppd wcs hbt wcs supply 0.9}
        fast_cold {section mos_ff temperature -40 rppd bcs hbt bcs supply 1.1}
    }

    # Crossings of the plan's Corners table, the HBT corner taken with the
    # passives; supply is the share of both supplies' nominal values, or of
    # VDDL's alone where vdd_supply gives VDD's. The windows of the bias law
    # must hold the corners and the crossings that are required; the two
    # high ones are run for the bias cell and reported.
    variable crossings {
        slow_cold      {section mos_ss temperature -40 rppd wcs hbt wcs supply 0.9}
        fast_hot_low   {section mos_ff temperature 85  rppd bcs hbt bcs supply 0.9}
        ss_bcs         {section mos_ss temperature 85  rppd bcs hbt bcs supply 0.9}
        ff_wcs         {section mos_ff temperature -40 rppd wcs hbt wcs supply 1.1}
        slow_cold_high {section mos_ss temperature -40 rppd wcs hbt wcs supply 1.1 vdd_supply 0.9}
        slow_hot_high  {section mos_ss temperature 85  rppd wcs hbt wcs supply 1.1 vdd_supply 0.9}
    }
    variable required_crossings {slow_cold fast_hot_low ss_bcs ff_wcs}

    # Bias of the cascode in the tables
    variable m1_vds 0.6
    variable m2_vds 1.2
    variable finger 5.5

    # Wiring estimates in F: each line tap, and M1's drain with lead and via
    # stack as the gain cell's extraction found it
    variable tap_wiring 10e-15
    variable midpoint_wiring 26e-15

    # Gain margin at slow_hot in dB, and metal Q margin of every spiral
    variable gain_margin 0.5
    variable q_margin 1.05

    # Drain feeds that the feed bench tries: RD alone, or RD beside a spiral
    # choke from the reverse end to VDL, given as inductor2 sizes in um
    variable feeds {
        rd      {}
        choke16 {w 4 s 2.1 d 160 nr_r 7}
        choke26 {w 4 s 2.1 d 160 nr_r 9}
    }

    # The feed that the bench chose and the mid-band S21 it loses at
    # slow_hot against a current-source feed, in dB (benches/feed.tcl,
    # study/feed/README.md); tests/feed.test holds both to the bench
    variable feed_name choke16
    variable feed_loss_db 0.17

    # Header drop in V, which the header holds at slow_hot's current, and
    # RD's least width in um
    variable header_drop 0.05
    variable rd_min_width 10.0

    # Bias cell's draws in A from VDL and from VDD at 27 C and typical rppd
    # The DC bench at tt gave these (benches/bias_dc.sp, idl_ma and idd_ma);
    # tests/biascell.test holds both to the bench
    variable bias_vdl_current 1.083e-3
    variable bias_vdd_current 0.488e-3

    # Drop across RD in the ideal-line study, whose feed is a current source
    variable rd_drop 0.25

    # Cascode gate: time constant limit and bypass side in um
    variable cascode_tau 1.5e-9
    variable bypass_side 30.0

    # cap_cmim as the kit's cmim_core models it: F per um2 at each corner, F
    # per um of edge, the series resistance in ohm and the temperature
    # coefficients about 27 C
    variable mim_area 1.5e-15
    variable mim_spread {typ 1.0 bcs 0.9 wcs 1.1}
    variable mim_edge 40e-18
    variable mim_resistance 0.055
    variable mim_tc {3.6e-6 2e-9}

    # rppd of 260 ohm per square and 70 ohm um at the ends, and its least length in um
    variable rppd_sheet 260.0
    variable rppd_ends 70.0
    variable rppd_least 0.5
}

# Setting of a corner or a crossing by its name
proc ::ladder::size::case {name} {
    variable corners
    variable crossings
    if {[dict exists $corners $name]} {
        return [dict get $corners $name]
    }
    if {[dict exists $crossings $name]} {
        return [dict get $crossings $name]
    }
    error "size: no corner or crossing $name, only [join [concat [dict keys $corners] [dict keys $crossings]] {, }]"
}

# Supplies in V of a setting: VDDL and VDD
proc ::ladder::size::supplies {spec setting} {
    set vdrain [expr {[dict get $spec vdrain_v] * [dict get $setting supply]}]
    set share [expr {[dict exists $setting vdd_supply] ? [dict get $setting vdd_supply] : [dict get $setting supply]}]
    return [list $vdrain [expr {[dict get $spec vdd_v] * $share}]]
}

# Capacitance in F of a w by l um cap_cmim, typical at 27 C unless a corner is given
proc ::ladder::size::mim_capacitance {w l {setting {}}} {
    variable mim_area
    variable mim_spread
    variable mim_edge
    variable mim_tc
    set plate [expr {$mim_area * $w * $l + $mim_edge * 2 * ($w + $l)}]
    if {$setting eq ""} {
        return $plate
    }
    set rise [expr {[dict get $setting temperature] - 27.0}]
    lassign $mim_tc tc1 tc2
    return [expr {$plate * [dict get $mim_spread [dict get $setting rppd]] * (1 + $tc1 * $rise + $tc2 * $rise * $rise)}]
}

# Side in um of a square cap_cmim of C farads at typical, rounded up to 10 nm
proc ::ladder::size::mim_side {farads} {
    variable mim_area
    variable mim_edge
    set side [expr {(-4 * $mim_edge + sqrt(16 * $mim_edge * $mim_edge + 4 * $mim_area * $farads)) / (2 * $mim_area)}]
    return [expr {ceil($side * 100) / 100.0}]
}

# Resistance in ohm of a w by l um rppd, typical at 27 C unless a corner is given
proc ::ladder::size::rppd_ohms {w l {setting {}}} {
    variable rppd_sheet
    variable rppd_ends
    set ohms [expr {($rppd_sheet * $l + $rppd_ends) / $w}]
    if {$setting eq ""} {
        return $ohms
    }
    return [expr {$ohms * [resistor $setting]}]
}

# Length in um, to 10 nm, of an rppd of width um that makes ohms at typical and 27 C
proc ::ladder::size::rppd_length {ohms width} {
    variable rppd_sheet
    variable rppd_ends
    variable rppd_least
    set length [expr {($ohms * $width - $rppd_ends) / $rppd_sheet}]
    if {!($length >= $rppd_least)} {
        error "size: an rppd $width um wide cannot make $ohms ohm"
    }
    return [expr {round($length * 100) / 100.0}]
}

# rppd of a corner against its typical value at 27 C
proc ::ladder::size::resistor {setting} {
    variable rppd_ratio
    return [dict get $rppd_ratio [dict get $setting rppd] [dict get $setting temperature]]
}

# Power in W that the bias cell draws from VDL and VDD at a temperature, rppd corner and supply share
# The reference is PTAT across rppd, so each draw is taken as its 27 C figure
# times T / 300.15 K over rppd's ratio. Both supplies take the same share of
# their nominal values.
proc ::ladder::size::bias_power {spec temperature corner share} {
    variable rppd_ratio
    variable bias_vdl_current
    variable bias_vdd_current
    if {![dict exists $rppd_ratio $corner $temperature]} {
        error "size: no rppd value for the corner $corner at $temperature C"
    }
    set scale [expr {($temperature + 273.15) / 300.15 / [dict get $rppd_ratio $corner $temperature]}]
    return [expr {$scale * $share * ($bias_vdl_current * [dict get $spec vdrain_v] \
        + $bias_vdd_current * [dict get $spec vdd_v])}]
}

# Effective transconductance of the cascode per um, M1's gm less what gds takes
proc ::ladder::size::gm_effective {point} {
    set gm [dict get $point gm_us_per_um]
    set gds [dict get $point gds_us_per_um]
    return [expr {$gm / (1 + $gds / $gm) * 1e-6}]
}

# Current density at which a width gives a transconductance
proc ::ladder::size::density_for {table length width gm} {
    variable m1_vds
    set rows [dict get $table curves [list $length $m1_vds]]
    set low [dict get [lindex $rows 0] id_ua_per_um]
    set high [dict get [lindex $rows end] id_ua_per_um]
    if {$width * [gm_effective [::ladder::tables::lookup $table $length $m1_vds $high]] < $gm} {
        error "size: $width um at L $length um cannot give [format %.1f [expr {$gm * 1e3}]] mS in [dict get $table path], even at the table's greatest current density"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {$width * [gm_effective [::ladder::tables::lookup $table $length $m1_vds $middle]] < $gm} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# Spiral of the least outer width with inductance L and metal Q to spare
proc ::ladder::size::spiral_for {inductance {most_turns 3} {widths {}}} {
    variable q_margin
    set best ""
    set space 2.1
    if {$widths eq ""} {
        for {set width 4} {$width <= 30} {incr width} {
            lappend widths $width
        }
    }
    for {set turns 1} {$turns <= $most_turns} {incr turns} {
        foreach width $widths {
            set low [expr {2.0 * $width}]
            set high 400.0
            if {[::ladder::inductor::inductance $width $space $low $turns] > $inductance
                    || [::ladder::inductor::inductance $width $space $high $turns] < $inductance} {
                continue
            }
            for {set step 0} {$step < 50} {incr step} {
                set middle [expr {($low + $high) / 2}]
                if {[::ladder::inductor::inductance $width $space $middle $turns] < $inductance} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            set inner [expr {ceil($high * 100) / 100.0}]
            set q [::ladder::inductor::metal_q $width $space $inner $turns]
            if {$q < 20 * $q_margin} {
                continue
            }
            set shape [::ladder::inductor::geometry $width $space $inner $turns]
            if {$best eq "" || [dict get $shape dout] < [dict get $best dout]} {
                set best [dict create w [expr {double($width)}] s $space d $inner nr_r $turns \
                    dout [dict get $shape dout] \
                    l [::ladder::inductor::inductance $width $space $inner $turns] \
                    r [::ladder::inductor::resistance $width $space $inner $turns] \
                    c [::ladder::inductor::capacitance $width $space $inner $turns] q_metal $q]
            }
        }
    }
    if {$best eq ""} {
        error [format "size: no spiral of up to %d turns gives %.1f pH with a metal Q of %.0f" \
            $most_turns [expr {$inductance * 1e12}] [expr {20 * $q_margin}]]
    }
    return $best
}

# Gate section of one M1, settled with its spiral and the gm that its loss asks for
# A gm at tt, where given, replaces the formula's, and the gm at slow_hot is
# then that gm under the constant-gm bias.
proc ::ladder::size::design_point {spec table length fingers {held_gm ""}} {
    variable corners
    variable finger
    variable m1_vds
    variable tap_wiring
    variable gain_margin
    variable feed_loss_db
    set stages [dict get $spec stages]
    set z0 [dict get $spec z0_ohm]
    set spread [resistor [dict get $corners slow_hot]]
    set width [expr {$fingers * $finger}]
    set cg 200e-15
    set widths {}
    set seen {}
    for {set round 0} {$round < 40} {incr round} {
        set lg [expr {$z0 * $z0 * $cg}]
        set spiral [spiral_for $lg 3 $widths]

        # Hold the widest strip seen once the choice swaps back and forth
        # Two strip widths can each move Cg to where the other is the least,
        # so the loop cycles unless one is held.
        lappend seen [dict get $spiral w]
        if {$round == 10 && $widths eq ""} {
            set widths [expr {int([tcl::mathfunc::max {*}[lrange $seen 5 end]])}]
        }
        set loss_db [line_loss_db $stages $z0 [spiral_geometry $spiral] [dict get $corners slow_hot temperature]]
        set gain_db [expr {[dict get $spec s21_mid_db] + $gain_margin + $loss_db + $feed_loss_db}]
        set gm_slow [expr {2.0 / ($stages * $z0) * pow(10, $gain_db / 20)}]
        if {$held_gm ne ""} {
            set gm_slow [expr {$held_gm / $spread}]
        }
        set gm_tt [expr {$gm_slow * $spread}]
        set density [density_for $table $length $width $gm_tt]
        set point [::ladder::tables::lookup $table $length $m1_vds $density]
        set cin [expr {$width * ([dict get $point cgg_ff_per_um] + [dict get $point cgd_ff_per_um]) * 1e-15}]
        set next [expr {$cin + [dict get $spiral c] + $tap_wiring}]
        if {abs($next - $cg) < 1e-5 * $cg} {
            return [dict create length $length fingers $fingers width $width density $density \
                current [expr {$width * $density * 1e-6}] cin $cin point $point cg $cg lg $lg \
                spiral $spiral loss_db $loss_db gm_slow $gm_slow gm_tt $gm_tt]
        }
        set cg $next
    }
    error "size: the gate section of $fingers fingers at L $length um did not settle"
}

# Table of a corner, as the characterisation step names it
proc ::ladder::size::table_name {setting} {
    return [::ladder::characterise::table_name [dict get $setting section] [dict get $setting temperature]]
}

# Least line cutoff in Hz, the gate section's greatest capacitance in F and the design's share of it
proc ::ladder::size::cutoff {spec} {
    variable fc_ratio
    variable cg_fill
    set fc_min [expr {$fc_ratio * [dict get $spec bandwidth_ghz] * 1e9}]
    set cg_max [expr {1 / (acos(-1.0) * [dict get $spec z0_ohm] * $fc_min)}]
    return [list $fc_min $cg_max [expr {$cg_fill * $cg_max}]]
}

# Tables of the sizing's corners, by corner
proc ::ladder::size::corner_tables {folder} {
    variable corners
    set tables [dict create]
    dict for {corner setting} $corners {
        dict set tables $corner [::ladder::tables::read_table [file join $folder [table_name $setting]]]
    }
    return $tables
}

# Size the amplifier from a specification and a folder of tables
proc ::ladder::size::size {spec folder {lengths {}}} {
    set tables [corner_tables $folder]
    set tt [dict get $tables tt]

    # Hold the gate section under the cutoff's capacitance
    lassign [cutoff $spec] fc_min cg_max cg_target

    # Take the widest M1 of each length that the gate section holds
    # More fingers always take more input capacitance and less current for
    # the same gm, so the widest that fits is the cheapest.
    set choice ""
    set reason ""
    if {$lengths eq ""} {
        set lengths [dict get $tt lengths]
    }
    foreach length $lengths {
        set low 1
        set high 200
        if {[catch {design_point $spec $tt $length $low} point] || [dict get $point cg] > $cg_target} {
            set found ""
            while {$high - $low > 1} {
                set middle [expr {($low + $high) / 2}]
                if {[catch {design_point $spec $tt $length $middle} point]} {
                    set reason $point
                    set low $middle
                } elseif {[dict get $point cg] > $cg_target} {
                    set high $middle
                } else {
                    set found $point
                    break
                }
            }
            if {$found eq ""} {
                continue
            }
            set low [dict get $found fingers]
        }
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[dict get [design_point $spec $tt $length $middle] cg] <= $cg_target} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set point [design_point $spec $tt $length $low]
        if {[dict get $point cg] <= $cg_target && ($choice eq "" || [dict get $point current] < [dict get $choice current])} {
            set choice $point
        }
    }
    if {$choice eq ""} {
        set text [format "size: no M1 in %s gives the gm of the mid-band row with the gate section under %.0f fF, the most that a line cutoff of %g GHz allows" \
            [dict get $tt path] [expr {$cg_target * 1e15}] [expr {$fc_min / 1e9}]]
        if {$reason ne ""} {
            append text ", and the last M1 tried was refused: $reason"
        }
        error $text
    }
    return [lay_out $spec $tables $choice]
}

# Lines, cell, feed and constant-gm budgets around one design point of M1
proc ::ladder::size::lay_out {spec tables choice} {
    variable corners
    variable m1_vds
    variable m2_vds
    variable tap_wiring
    variable midpoint_wiring
    variable cascode_tau
    variable bypass_side
    variable rppd_sheet
    variable rppd_ends
    set pi [expr {acos(-1.0)}]
    set tt [dict get $tables tt]
    set stages [dict get $spec stages]
    set z0 [dict get $spec z0_ohm]
    lassign [cutoff $spec] fc_min cg_max
    dict with choice {}

    set half [spiral_for [expr {$lg / 2}]]

    # Pad the drain tap so that Cd equals Cg
    set m2 [::ladder::tables::lookup $tt $length $m2_vds $density]
    set cd_cell [expr {$width * [dict get $m2 cdd_ff_per_um] * 1e-15}]
    set pad [expr {$cg - $cd_cell - [dict get $spiral c] - $tap_wiring}]
    if {$pad < 0} {
        error [format "size: the drain tap holds %.0f fF, more than the gate tap's %.0f fF" \
            [expr {($cd_cell + [dict get $spiral c] + $tap_wiring) * 1e15}] [expr {$cg * 1e15}]]
    }
    set pad_side [mim_side $pad]
    set cd [expr {$cg}]
    set ld $lg

    # Resonate Lm with the midpoint at the line's cutoff
    set c_mid [expr {$width * ([dict get $point cdd_ff_per_um] + [dict get $m2 cgg_ff_per_um] \
        - [dict get $m2 cgd_ff_per_um]) * 1e-15 + $midpoint_wiring}]
    set lm_spiral [dict create c 0.0]
    for {set round 0} {$round < 6} {incr round} {
        set lm [expr {1 / (pow(2 * $pi * $fc_min, 2) * ($c_mid + [dict get $lm_spiral c]))}]
        if {[catch {spiral_for $lm 1} lm_spiral]} {
            error [format "%s, which Lm needs to resonate the midpoint at %.1f GHz" $lm_spiral [expr {$fc_min / 1e9}]]
        }
    }

    # Take the chosen feed and its choke
    set feed [feed_record $z0]

    # Set the cascode gate's resistor under its time constant
    set bypass [mim_capacitance $bypass_side $bypass_side]
    set resistor_limit [expr {0.95 * $cascode_tau / $bypass}]
    set resistor_length [expr {floor(($resistor_limit - $rppd_ends) / $rppd_sheet * 10) / 10.0}]
    set resistor [expr {$rppd_sheet * $resistor_length + $rppd_ends}]

    # Work out each corner's current, gain, power and headroom at constant gm
    set budgets [dict create]
    dict for {corner setting} $corners {
        set table [dict get $tables $corner]
        set gm [expr {$gm_tt / [resistor $setting]}]
        set corner_current [expr {$width * [density_for $table $length $width $gm] * 1e-6}]
        dict set budgets $corner [corner_budget $spec $table $setting $length $width $corner_current \
            [spiral_geometry $spiral] $feed]
    }

    return [dict create \
        spec $spec \
        targets [dict create fc_min_ghz [expr {$fc_min / 1e9}] cg_max_ff [expr {$cg_max * 1e15}] \
            gm_slow_hot_ms [expr {$gm_slow * 1e3}] gm_tt_ms [expr {$gm_tt * 1e3}] line_loss_db $loss_db] \
        m1 [dict create model sg13_lv_nmos l_um $length w_um $width ng $fingers vds_v $m1_vds \
            density_ua_per_um $density vgs_v [dict get $point vgs_v] current_ma [expr {$current * 1e3}] \
            cin_ff [expr {$cin * 1e15}]] \
        m2 [dict create model sg13_lv_nmos l_um $length w_um $width ng $fingers vds_v $m2_vds \
            cdd_ff [expr {$cd_cell * 1e15}]] \
        lines [dict create z0_ohm $z0 tap_wiring_ff [expr {$tap_wiring * 1e15}] cg_ff [expr {$cg * 1e15}] cd_ff [expr {$cd * 1e15}] \
            lg_ph [expr {$lg * 1e12}] ld_ph [expr {$ld * 1e12}] pad_ff [expr {$pad * 1e15}] pad_side_um $pad_side \
            spiral [spiral_record $spiral] half_spiral [spiral_record $half]] \
        sections [sections $stages $lg $cg $ld $cd] \
        lm [dict create lm_ph [expr {$lm * 1e12}] c_mid_ff [expr {$c_mid * 1e15}] \
            midpoint_wiring_ff [expr {$midpoint_wiring * 1e15}] \
            f_res_ghz [expr {$fc_min / 1e9}] spiral [spiral_record $lm_spiral]] \
        feed $feed \
        cascode [dict create r_ohm $resistor r_w_um 1.0 r_l_um $resistor_length bypass_pf [expr {$bypass * 1e12}] \
            bypass_side_um $bypass_side tau_ns [expr {$resistor * $bypass * 1e9}]] \
        budgets $budgets]
}

# Sizes that the prediction can read before the law is fitted
# The amplifier's devices need a law and RD, and the coupling cards a
# floorplan. The prediction reads neither the law nor RD's width, so an
# empty law, RD for the constant-gm currents and uncoupled pairs stand in.
proc ::ladder::size::provisional {sizes} {
    set current 0.0
    dict for {corner budget} [dict get $sizes budgets] {
        set current [expr {max($current, [dict get $budget current_ma] * 1e-3)}]
    }
    set sizes [with_rd $sizes [expr {[dict get $sizes spec stages] * $current}]]
    dict set sizes bias {}
    dict set sizes coupling [dict create k 0.0 k_model 0.0 k_half 0.0 sense -1 bound 0.0 gap_um 2.1 mirror 0 \
        corners {} strays {} strays_left_out {}]
    return $sizes
}

# gm at tt in S that a constant-gm bias needs for the gain row, by the prediction
# Each corner's least cell current for the row with its margin gives M1's
# gm there, which the constant-gm bias takes back to tt through rppd. Of
# the corners given (every one by default), the one that asks the most is
# kept, with its name and current.
proc ::ladder::size::predicted_gm {sizes folder {chosen {}}} {
    variable corners
    variable gain_margin
    variable m1_vds
    package require ladder::predict
    if {$chosen eq ""} {
        set chosen [dict keys $corners]
    }
    set sizes [provisional $sizes]
    set level [expr {[dict get $sizes spec s21_mid_db] + $gain_margin}]
    set width [dict get $sizes m1 w_um]
    set found ""
    foreach corner $chosen {
        set setting [case $corner]
        set model [::ladder::predict::gain_model $sizes $folder $setting]
        set guess [expr {[dict get $sizes budgets $corner current_ma] * 1e-3}]
        set least [::ladder::predict::least_current $model $level $guess]
        set point [::ladder::tables::lookup [dict get $model table] [dict get $sizes m1 l_um] $m1_vds \
            [expr {$least / $width * 1e6}]]
        set gm [expr {$width * [gm_effective $point] * [resistor $setting]}]
        if {$found eq "" || $gm > [dict get $found gm_tt]} {
            set found [dict create gm_tt $gm corner $corner current $least]
        }
    }
    return $found
}

# Current in A at tt of an M1 of a count of fingers, for the gm that the prediction asks at slow_hot
# The count is laid out at the formula's gm, and only slow_hot is
# predicted, because it asked the most of the three corners for every count
# tried. A count whose gate section does not hold, whose M1 cannot give a
# gm that the formula or the prediction asks, whose midpoint no Lm
# resonates, whose drain tap is over the gate tap or whose amplifier no
# current brings to the row costs Inf. Any other failure stops the step.
proc ::ladder::size::finger_cost {spec tables folder length count} {
    set tt [dict get $tables tt]
    lassign [cutoff $spec] fc_min cg_max cg_target
    set refused {{message} {
        expr {[string match "size: * cannot give * even at the table's greatest current density" $message]
            || [string match "size: no spiral *, which Lm needs to resonate the midpoint at *" $message]
            || [string match "size: the drain tap holds *" $message]
            || [string match "predict: no cell current from * gives a mid-band S21 of *" $message]}
    }}
    set cost Inf
    if {[catch {
        set point [design_point $spec $tt $length $count]
        if {[dict get $point cg] <= $cg_target} {
            set gm [dict get [predicted_gm [lay_out $spec $tables $point] $folder slow_hot] gm_tt]
            set density [density_for $tt $length [dict get $point width] $gm]
            set cost [expr {[dict get $point width] * $density * 1e-6}]
        }
    } message options] && ![apply $refused $message]} {
        return -options $options $message
    }
    return $cost
}

# Sizes of an M1 of a count of fingers settled at the gm that the prediction asks at the worst corner
# The lines follow M1's input capacitance at that gm, and the gm follows
# the lines, so the two are iterated from the formula's gm. Returns the
# sizes, the design point and the worst corner's figures.
proc ::ladder::size::settle {spec tables folder length fingers} {
    set tt [dict get $tables tt]
    set need [dict get [predicted_gm [lay_out $spec $tables [design_point $spec $tt $length $fingers]] $folder] gm_tt]
    for {set round 0} {$round < 10} {incr round} {
        set point [design_point $spec $tt $length $fingers $need]
        set sizes [lay_out $spec $tables $point]
        set found [predicted_gm $sizes $folder]
        if {abs([dict get $found gm_tt] - $need) < 1e-3 * $need} {
            return [dict create sizes $sizes point $point found $found]
        }
        set need [dict get $found gm_tt]
    }
    error [format "size: the gm that the prediction asks of %d fingers at L %g um did not settle" $fingers $length]
}

# Sizes with M1 chosen again from the prediction of the amplifier
# The formula's gm leaves out what long lines lose towards their band edge,
# so the formula's widest M1 can need far more current than it says, and a
# narrower one whose lines cut off higher can need less. The length stays
# the formula's, and no count of fingers wider than the formula's is tried.
proc ::ladder::size::predicted {sizes folder} {
    foreach key {spec m1 lines lm feed budgets} {
        if {![dict exists $sizes $key]} {
            error "size: the sizes hold no $key"
        }
    }
    set spec [dict get $sizes spec]
    set tables [corner_tables $folder]
    set length [dict get $sizes m1 l_um]
    set top [dict get $sizes m1 ng]
    set formula [dict get $sizes m1]
    lassign [cutoff $spec] fc_min cg_max cg_target
    puts [format "size: M1 from the amplifier's prediction, up to %d fingers at L %g um" $top $length]

    # Cost each count once
    set cost {{count} {
        upvar spec spec tables tables length length folder folder costs costs
        if {![info exists costs($count)]} {
            set costs($count) [finger_cost $spec $tables $folder $length $count]
        }
        return $costs($count)
    } ::ladder::size}

    # Search the counts for the least current
    # The current falls and then rises with the fingers, so a ternary
    # search over whole counts finds the least. Only whole multiples of the
    # bias cell's replica are searched, because the replica mirrors M1.
    package require ladder::biascell
    set step $::ladder::biascell::replica_fingers
    set low 1
    set high [expr {$top / $step}]
    while {$high - $low > 2} {
        set first [expr {$low + ($high - $low) / 3}]
        set second [expr {$high - ($high - $low) / 3}]
        if {[apply $cost [expr {$first * $step}]] < [apply $cost [expr {$second * $step}]]} {
            set high [expr {$second - 1}]
        } else {
            set low [expr {$first + 1}]
        }
    }
    set fingers [expr {$low * $step}]
    for {set index [expr {$low + 1}]} {$index <= $high} {incr index} {
        if {[apply $cost [expr {$index * $step}]] < [apply $cost $fingers]} {
            set fingers [expr {$index * $step}]
        }
    }
    if {[apply $cost $fingers] == Inf} {
        error [format "size: no M1 of up to %d fingers at L %g um gives the gm that the prediction asks at slow_hot" \
            $top $length]
    }

    # Settle the chosen M1, narrower where its gate section no longer holds
    while {$fingers > 0} {
        set settled [settle $spec $tables $folder $length $fingers]
        if {[dict get $settled point cg] <= $cg_target} {
            break
        }
        puts [format "size: %d fingers hold %.1f fF at the prediction's gm, over %.1f fF" $fingers \
            [expr {[dict get $settled point cg] * 1e15}] [expr {$cg_target * 1e15}]]
        incr fingers -$step
    }
    if {$fingers <= 0} {
        error [format "size: no M1 at L %g um holds the gate section under %.0f fF at the gm that the prediction asks" \
            $length [expr {$cg_target * 1e15}]]
    }

    # Keep the corner that set the gm and the formula's M1 beside it
    set sizes [dict get $settled sizes]
    set found [dict get $settled found]
    dict set sizes targets gm_corner [dict get $found corner]
    dict set sizes targets formula_m1 [dict create ng [dict get $formula ng] w_um [dict get $formula w_um] \
        density_ua_per_um [dict get $formula density_ua_per_um] current_ma [dict get $formula current_ma]]
    puts [format "size: M1 %g um (%d fingers) at %.1f uA/um and %.2f mA at tt, for the gain row at %s by the prediction" \
        [dict get $sizes m1 w_um] $fingers [dict get $sizes m1 density_ua_per_um] [dict get $sizes m1 current_ma] \
        [dict get $found corner]]
    return $sizes
}

# Current, gain, power and headroom of one corner at a cell current in A
# The gain takes the line's loss at the corner's temperature and the feed's,
# the power counts the cells and the bias cell on both supplies, and the
# headroom is what the drain line keeps of the supply after the header and
# the feed's DC path. spiral is the line spiral's {w s d nr_r} in um.
proc ::ladder::size::corner_budget {spec table setting length width current spiral feed} {
    variable m1_vds
    variable header_drop
    variable feed_loss_db
    set stages [dict get $spec stages]
    set z0 [dict get $spec z0_ohm]
    set point [::ladder::tables::lookup $table $length $m1_vds [expr {$current / $width * 1e6}]]
    set gm [expr {$width * [gm_effective $point]}]
    set supply [expr {[dict get $spec vdrain_v] * [dict get $setting supply]}]
    set path [feed_path_ohm $feed [expr {$z0 * [resistor $setting]}] [dict get $setting temperature]]
    set loss_db [line_loss_db $stages $z0 $spiral [dict get $setting temperature]]
    return [dict create section [dict get $setting section] temperature [dict get $setting temperature] \
        gm_ms [expr {$gm * 1e3}] current_ma [expr {$current * 1e3}] vgs_v [dict get $point vgs_v] \
        cin_ff [expr {$width * ([dict get $point cgg_ff_per_um] + [dict get $point cgd_ff_per_um])}] \
        gain_db [expr {20 * log10($stages * $gm * $z0 / 2) - $loss_db - $feed_loss_db}] \
        power_mw [expr {($stages * $current * $supply + [bias_power $spec [dict get $setting temperature] \
            [dict get $setting rppd] [dict get $setting supply]]) * 1e3}] \
        headroom_v [expr {$supply - $header_drop - $stages * $current * $path}]]
}

# The chosen feed, with RD at z0 and its choke's inductance and DC resistance
proc ::ladder::size::feed_record {z0} {
    variable feeds
    variable feed_name
    if {![dict exists $feeds $feed_name]} {
        error "size: no feed $feed_name, only [join [dict keys $feeds] {, }]"
    }
    set record [dict create name $feed_name rd_ohm $z0]
    set choke [dict get $feeds $feed_name]
    if {$choke ne ""} {
        dict with choke {
            set model [::ladder::inductor::model $w $s $d $nr_r]
            set shape [::ladder::inductor::geometry $w $s $d $nr_r]
            dict set record choke [dict create w_um $w s_um $s d_um $d nr_r $nr_r \
                dout_um [dict get $shape dout] l_nh [expr {[dict get $model l] * 1e9}] \
                rdc_ohm [::ladder::inductor::dc_resistance $w $s $d $nr_r] c_ff [expr {[dict get $model c] * 1e15}] \
                q_metal [dict get $model q_metal]]
        }
    }
    return $record
}

# DC resistance from VDL to the drain line: RD of rd ohm beside the choke at a temperature in C
proc ::ladder::size::feed_path_ohm {feed rd {temperature 27}} {
    if {![dict exists $feed choke]} {
        return $rd
    }
    set metal [::ladder::inductor::dc_resistance {*}[spiral_geometry [dict get $feed choke]] $temperature]
    return [expr {$rd * $metal / ($rd + $metal)}]
}

# Budgets of the sizing's corners at the currents of the bias law
proc ::ladder::size::law_budgets {sizes folder} {
    variable corners
    package require ladder::bias
    set named [::ladder::bias::named $sizes]
    set budgets [dict create]
    dict for {corner setting} $corners {
        set pairing [dict get $named $corner]
        set current [::ladder::bias::law [dict get $sizes bias ptat] [dict get $sizes bias scale] $pairing]
        dict set budgets $corner [corner_budget [dict get $sizes spec] [::ladder::bias::table $folder $pairing] $setting \
            [dict get $sizes m1 l_um] [dict get $sizes m1 w_um] $current [spiral_geometry [dict get $sizes lines spiral]] \
            [dict get $sizes feed]]
    }
    return $budgets
}

# Sizes with RD drawn for a greatest current in A
proc ::ladder::size::with_rd {sizes current} {
    package require ladder::feed
    set rd [::ladder::feed::rd_size $current [dict get $sizes feed rd_ohm] $::ladder::size::rd_min_width]
    dict set sizes feed [dict merge [dict get $sizes feed] [dict create rd_w_um [dict get $rd w_um] \
        rd_l_um [dict get $rd l_um] rd_contacts [dict get $rd contacts] rd_current_ma [expr {$current * 1e3}]]]
    return $sizes
}

# Sizes with the coupled pairs chosen at the budgets' currents
proc ::ladder::size::with_coupling {sizes folder} {
    package require ladder::couple
    set coupling [::ladder::couple::choose $sizes $folder]
    dict set sizes coupling [dict create k [dict get $coupling wanted] k_model [dict get $coupling k_model] \
        k_half [dict get $coupling k_half] sense [dict get $coupling sense] bound [dict get $coupling bound] \
        gap_um [dict get $coupling gap_um] mirror [dict get $coupling mirror] corners [dict get $coupling corners] \
        strays [dict get $coupling strays] strays_left_out [dict get $coupling strays_left_out]]
    return $sizes
}

# Budgets of the sizing's corners at the cells' currents of the bias cell as built
# The power is the one counted over every supply from the bias DC records,
# and the prediction's S21 stands beside the formula's.
proc ::ladder::size::case_budgets {sizes folder rows} {
    variable corners
    package require ladder::bias
    set budgets [dict create]
    dict for {corner setting} $corners {
        set found ""
        foreach row $rows {
            if {[dict get $row name] eq $corner} {
                set found $row
            }
        }
        if {$found eq ""} {
            error "size: the law's rows hold no corner $corner"
        }
        set pairing [dict get $found pairing]
        set budget [corner_budget [dict get $sizes spec] [::ladder::bias::table $folder $pairing] $setting \
            [dict get $sizes m1 l_um] [dict get $sizes m1 w_um] [dict get $found built] \
            [spiral_geometry [dict get $sizes lines spiral]] [dict get $sizes feed]]
        dict set budget power_mw [dict get $found built_mw]
        dict set budget predicted_db [dict get $found built_db]
        dict set budgets $corner $budget
    }
    return $budgets
}

# Spiral in the units of the sizes file
proc ::ladder::size::spiral_record {spiral} {
    return [dict create w_um [dict get $spiral w] s_um [dict get $spiral s] d_um [dict get $spiral d] \
        nr_r [dict get $spiral nr_r] dout_um [dict get $spiral dout] l_ph [expr {[dict get $spiral l] * 1e12}] \
        r_ohm [dict get $spiral r] c_ff [expr {[dict get $spiral c] * 1e15}] q_metal [dict get $spiral q_metal]]
}

# Sizes {w s d nr_r} in um of a spiral, from the sizing's dictionary or from a record of the sizes
proc ::ladder::size::spiral_geometry {spiral} {
    if {[dict exists $spiral w_um]} {
        return [list [dict get $spiral w_um] [dict get $spiral s_um] [dict get $spiral d_um] [dict get $spiral nr_r]]
    }
    return [list [dict get $spiral w] [dict get $spiral s] [dict get $spiral d] [dict get $spiral nr_r]]
}

# Mid-band loss in dB of the lines' spirals at a temperature in C
# Each line spiral is taken at its R of 20 GHz, which is the cautious reading
# below that frequency.
proc ::ladder::size::line_loss_db {stages z0 spiral temperature} {
    set r [::ladder::inductor::resistance {*}$spiral $temperature]
    return [expr {20 / log(10) * $stages * $r / (2 * $z0)}]
}

# Mid-band loss in dB of the sized lines at a temperature in C
proc ::ladder::size::sizes_loss_db {sizes temperature} {
    return [line_loss_db [dict get $sizes spec stages] [dict get $sizes spec z0_ohm] \
        [spiral_geometry [dict get $sizes lines spiral]] $temperature]
}

# Full sections of both lines between neighbouring taps
proc ::ladder::size::sections {stages lg cg ld cd} {
    set found {}
    for {set index 1} {$index < $stages} {incr index} {
        lappend found [dict create name section$index lg_ph [expr {$lg * 1e12}] cg_ff [expr {$cg * 1e15}] \
            ld_ph [expr {$ld * 1e12}] cd_ff [expr {$cd * 1e15}]]
    }
    return $found
}

# Write the sizes as a dictionary, one key to a line at the top level
proc ::ladder::size::write_sizes {path sizes spec_path} {
    package require ladder::files
    ::ladder::files::write_text $path [sizes_text $sizes $spec_path]
}

# Text of the sizes file
proc ::ladder::size::sizes_text {sizes spec_path} {
    set text "# Generated by bin/friar-ladder size from $spec_path (make size)\n"
    dict for {key value} $sizes {
        append text [list $key $value] \n
    }
    return $text
}

# Sizing report as text
proc ::ladder::size::report {sizes} {
    set out {}
    set m1 [dict get $sizes m1]
    set lines [dict get $sizes lines]
    set targets [dict get $sizes targets]
    set line [format "size: M1 and M2 %s um (%d fingers) at L %s um, sized at %.1f uA/um, VGS %.3f V and %.2f mA at tt under a constant-gm bias that meets the gain row at" \
        [dict get $m1 w_um] [dict get $m1 ng] [dict get $m1 l_um] [dict get $m1 density_ua_per_um] \
        [dict get $m1 vgs_v] [dict get $m1 current_ma]]
    if {[dict exists $targets gm_corner]} {
        set formula [dict get $targets formula_m1]
        append line [format " %s by the prediction, where the formula's gm gave %s um (%d fingers) at %.1f uA/um and %.2f mA" \
            [dict get $targets gm_corner] [dict get $formula w_um] [dict get $formula ng] \
            [dict get $formula density_ua_per_um] [dict get $formula current_ma]]
    } else {
        append line " slow_hot"
    }
    lappend out $line
    lappend out [format "size: Cg %.1f fF (limit %.1f fF for fc %.0f GHz), Lg %.1f pH, pad %.1f fF on each drain tap" \
        [dict get $lines cg_ff] [dict get $targets cg_max_ff] [dict get $targets fc_min_ghz] \
        [dict get $lines lg_ph] [dict get $lines pad_ff]]
    foreach {name key} {"line spiral" spiral "half spiral" half_spiral} {
        set spiral [dict get $lines $key]
        lappend out [format "size: %s w %g s %g d %g nr_r %d, %.0f um across, %.1f pH, metal Q %.1f, %.1f fF" $name \
            [dict get $spiral w_um] [dict get $spiral s_um] [dict get $spiral d_um] [dict get $spiral nr_r] \
            [dict get $spiral dout_um] [dict get $spiral l_ph] [dict get $spiral q_metal] [dict get $spiral c_ff]]
    }
    set lm [dict get $sizes lm]
    lappend out [format "size: Lm %.1f pH against %.1f fF at the midpoint, w %g d %g, metal Q %.1f" [dict get $lm lm_ph] \
        [dict get $lm c_mid_ff] [dict get $lm spiral w_um] [dict get $lm spiral d_um] [dict get $lm spiral q_metal]]
    set feed [dict get $sizes feed]
    set cascode [dict get $sizes cascode]
    if {[dict exists $feed choke]} {
        set choke [dict get $feed choke]
        lappend out [format "size: feed %s, RD %g ohm beside a %.1f nH choke (w %g d %g nr_r %d, %.0f um across, %.2f ohm at DC, metal Q %.1f), %.2f dB of mid-band S21 lost at slow_hot" \
            [dict get $feed name] [dict get $feed rd_ohm] [dict get $choke l_nh] [dict get $choke w_um] [dict get $choke d_um] \
            [dict get $choke nr_r] [dict get $choke dout_um] [dict get $choke rdc_ohm] [dict get $choke q_metal] $::ladder::size::feed_loss_db]
    } else {
        lappend out [format "size: feed %s, RD %g ohm alone, %.2f dB of mid-band S21 lost at slow_hot" \
            [dict get $feed name] [dict get $feed rd_ohm] $::ladder::size::feed_loss_db]
    }
    if {[dict exists $feed rd_w_um]} {
        lappend out [format "size: RD as rppd %g um by %g um with %d contacts at each end, for at most %.2f mA at any case" \
            [dict get $feed rd_w_um] [dict get $feed rd_l_um] [dict get $feed rd_contacts] [dict get $feed rd_current_ma]]
    }
    lappend out [format "size: cascode gate %.0f ohm and %.2f pF, %.2f ns" \
        [dict get $cascode r_ohm] [dict get $cascode bypass_pf] [dict get $cascode tau_ns]]
    if {[dict exists $sizes driver]} {
        package require ladder::driver
        lappend out {*}[::ladder::driver::report_lines [dict get $sizes driver]]
    }
    lappend out [format "size: %-10s %8s %8s %8s %8s %8s %9s %9s  (%s)" \
        corner "gm mS" "I mA" "Cin fF" "S21 frm" "S21 pre" "power mW" "headroom" \
        [expr {[dict exists $sizes bias] ? "at the cells' currents of the bias cell as built" : "at constant gm"}]]
    dict for {corner budget} [dict get $sizes budgets] {
        lappend out [format "size: %-10s %8.2f %8.2f %8.1f %8.2f %8s %9.2f %8.2f V" $corner [dict get $budget gm_ms] \
            [dict get $budget current_ma] [dict get $budget cin_ff] [dict get $budget gain_db] \
            [expr {[dict exists $budget predicted_db] ? [format %.2f [dict get $budget predicted_db]] : "-"}] \
            [dict get $budget power_mw] [dict get $budget headroom_v]]
    }

    # Give the bias law and every pairing
    if {[dict exists $sizes bias]} {
        package require ladder::bias
        if {[dict exists [lindex [dict get $sizes bias rows] 0] formula_db]} {
            lappend out {*}[::ladder::bias::case_lines [dict get $sizes bias] [dict get $sizes bias rows]]
        } else {
            lappend out {*}[::ladder::bias::report_lines [dict get $sizes bias] [dict get $sizes bias rows]]
        }
    }

    # Give the coupled pairs and the strays
    if {[dict exists $sizes coupling]} {
        set coupling [dict get $sizes coupling]
        lappend out [format "size: coupled pairs k %+.4f by the model (%+.4f wanted, bound %+.4f for K 1.2), %s sense, facing spirals %s at a gap of %g um, half sections %+.4f" \
            [dict get $coupling k_model] [dict get $coupling k] [dict get $coupling bound] \
            [expr {[dict get $coupling sense] > 0 ? "positive" : "negative"}] \
            [expr {[dict get $coupling mirror] ? "mirrored" : "unmirrored"}] [dict get $coupling gap_um] [dict get $coupling k_half]]
        dict for {corner figures} [dict get $coupling corners] {
            lappend out [format "size: %-10s least K %.3f at %.2f GHz, mid-band S21 %.2f dB, bandwidth %.2f GHz" $corner \
                [dict get $figures k_least] [dict get $figures k_least_ghz] [dict get $figures s21_mid_db] [dict get $figures bw_3db_ghz]]
        }
        foreach stray [dict get $coupling strays] {
            set where [expr {$stray in [dict get $coupling strays_left_out] ? "not in the prediction" : "in the prediction"}]
            lappend out [format "size: stray %s to %s k %+.4f, %s" {*}$stray $where]
        }
    }

    lappend out {*}[marked_lines $sizes]
    return [join $out "\n"]
}

# Lines that name every budget that the specification's rows do not allow
proc ::ladder::size::marked_lines {sizes} {
    set out {}
    set spec [dict get $sizes spec]

    # Name the required crossings out of their windows
    if {[dict exists $sizes bias rows] && [dict exists [lindex [dict get $sizes bias rows] 0] formula_db]} {
        variable required_crossings
        foreach row [dict get $sizes bias rows] {
            if {[dict get $row name] ni $required_crossings} {
                continue
            }
            foreach {key gain power how} {marks gain_db power_mw "at the law's current" \
                    built_marks built_db built_mw "as the bias cell is built"} {
                if {[llength [dict get $row $key]] > 0} {
                    lappend out [format "size: %s at the crossing %s %s, predicted S21 %.2f dB and %.2f mW counted" \
                        [join [dict get $row $key] " and "] [dict get $row name] $how [dict get $row $gain] [dict get $row $power]]
                }
            }
        }
    }
    dict for {corner budget} [dict get $sizes budgets] {
        if {[dict get $budget power_mw] > [dict get $spec power_mw]} {
            lappend out [format "size: OVER power at %s is %.1f mW, above the %g mW row" $corner \
                [dict get $budget power_mw] [dict get $spec power_mw]]
        }
        set gain [dict get $budget [expr {[dict exists $budget predicted_db] ? "predicted_db" : "gain_db"}]]
        if {$gain < [dict get $spec s21_mid_db]} {
            lappend out [format "size: UNDER S21 at %s is %.2f dB, below the %g dB row" $corner \
                $gain [dict get $spec s21_mid_db]]
        }
    }
    return $out
}

# Short summary of the step: the law, each corner's current and power, k and the marked corners
proc ::ladder::size::summary {sizes} {
    set out {}
    if {[dict exists $sizes bias]} {
        package require ladder::bias
        if {[dict exists $sizes bias wanted]} {
            lappend out [::ladder::bias::law_line [dict get $sizes bias wanted]] [::ladder::bias::built_line [dict get $sizes bias]]
        } else {
            lappend out [::ladder::bias::law_line [dict get $sizes bias]]
        }
    }
    dict for {corner budget} [dict get $sizes budgets] {
        lappend out [format "size: %-10s %.3f mA, %.2f mW over every supply" $corner \
            [dict get $budget current_ma] [dict get $budget power_mw]]
    }
    if {[dict exists $sizes coupling]} {
        set coupling [dict get $sizes coupling]
        lappend out [format "size: coupled pairs k %+.4f by the model, %s sense" [dict get $coupling k_model] \
            [expr {[dict get $coupling sense] > 0 ? "positive" : "negative"}]]
    }
    lappend out {*}[marked_lines $sizes]
    return [join $out "\n"]
}

# Command line of the step
proc ::ladder::size::main {arguments} {
    variable root
    set options [list \
        [list spec.arg [file join $root spec dist_amp.spec] "specification file"] \
        [list tables.arg [file join $root tables] "folder of the characterisation tables"] \
        [list records.arg [file join $root tables bias bias_dc.csv] "records of the bias DC bench at every case"] \
        [list first "write the first pass alone, at the formula's law, on which a design's own records are measured"] \
        [list out.arg [file join $root build size dist_amp.tcl] "sizes file"]]
    array set given [::cmdline::getoptions arguments $options "size ?options?"]
    if {[llength $arguments] > 0} {
        error "size: unknown argument $arguments"
    }
    set spec [::ladder::spec::read_spec $given(spec)]
    package require ladder::bias
    if {!$given(first)} {
        set records [read_records $given(records) $spec $given(spec)]
    }
    set sizes [predicted [size $spec $given(tables)] $given(tables)]

    # Start from the formula's law, which the first amplifier is written from
    set law [::ladder::bias::fit $sizes $given(tables)]
    dict set sizes bias [dict merge $law \
        [dict create rows [::ladder::bias::rows $sizes $given(tables) [dict get $law ptat] [dict get $law scale]]]]
    dict set sizes budgets [law_budgets $sizes $given(tables)]
    package require ladder::feed
    set rd_current [::ladder::feed::rd_current $sizes [dict get $sizes feed name]]
    set sizes [with_rd $sizes $rd_current]
    set sizes [with_coupling $sizes $given(tables)]
    if {$given(first)} {
        package require ladder::driver
        dict set sizes driver [::ladder::driver::size $sizes]
        write_files $sizes $given(spec) $given(out)
        return
    }

    # Fit the law again to the windows of that amplifier's prediction
    # The windows take the coupling chosen at the formula's currents, and
    # the coupling is then chosen again at the new currents.
    puts "size: windows of the bias law from the amplifier's prediction"
    set gains [::ladder::bias::gains $sizes $given(tables)]
    # The law wanted takes any share, and the bias cell as built takes its own
    set wanted [::ladder::bias::case_fit $sizes $gains $records]
    set law [::ladder::bias::case_fit $sizes $gains $records 100 [::ladder::bias::built_ptat $sizes]]
    set rows [::ladder::bias::case_rows $sizes $given(tables) $gains $records [dict get $wanted ptat] \
        [dict get $wanted scale] [dict get $law scale]]
    dict set sizes bias [dict merge $law [dict create wanted $wanted rows $rows]]
    dict set sizes budgets [case_budgets $sizes $given(tables) $rows]
    set rd_current 0.0
    foreach row $rows {
        set rd_current [expr {max($rd_current, [dict get $row rd_ma] * 1e-3)}]
    }
    set sizes [with_rd $sizes $rd_current]
    set sizes [with_coupling $sizes $given(tables)]

    # Size the enable driver from the wake budget and slow_hot's current
    package require ladder::driver
    dict set sizes driver [::ladder::driver::size $sizes]

    # Name the design when the records were measured on another
    package require ladder::biasrecords
    set design [::ladder::biasrecords::design $sizes]
    if {[::ladder::bias::records_design $given(records)] ne $design} {
        puts "size: note that these sizes ($design) are not the design that the bias DC records were measured on"
    }
    write_files $sizes $given(spec) $given(out)
}

# Bias DC records that hold every case of a specification
# Records of another specification's supplies lack its cases, so they are
# refused before the sizing runs, and the design that they were measured
# on is always named.
proc ::ladder::size::read_records {path spec spec_path} {
    set records [::ladder::bias::read_records $path]
    set design [::ladder::bias::records_design $path]
    if {$design eq ""} {
        set design "a design that the file does not name"
    }
    set lacking [::ladder::bias::lacking $records [dict create spec $spec]]
    set count [llength [::ladder::bias::cases [dict create spec $spec]]]
    if {[llength $lacking] > 0} {
        set first [lindex $lacking 0]
        error [format "size: the bias DC records in %s lack %d of the %d cases of %s, the first %s %s %g C at VDL %.3f V and VDD %.3f V, since they were measured on another design's supplies (%s); make SPEC=%s BUILD=FOLDER size measures the specification's own records first" \
            $path [llength $lacking] $count $spec_path [dict get $first process] [dict get $first corner] \
            [dict get $first temperature] [dict get $first supply] [dict get $first vdd] $design $spec_path]
    }
    puts "size: bias DC records of $design, from $path"
    return $records
}

# Write the report first and the sizes, the make target, last
proc ::ladder::size::write_files {sizes spec_path out} {
    package require ladder::files
    set path [file rootname $out].report
    ::ladder::files::write_all [list \
        $path "# Generated by bin/friar-ladder size from $spec_path (make size)\n[report $sizes]\n" \
        $out [sizes_text $sizes $spec_path]]
    puts [summary $sizes]
    puts "size: wrote $out and the report $path"
}

package provide ladder::size 0.1
