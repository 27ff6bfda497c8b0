# Enable driver: level shifter, header, bias release and keepers

package require ladder::size
package require ladder::xschem

namespace eval ::ladder::driver {
    namespace export size report_lines devices spice schematic views

    # Ports of the cell, in the order of its symbol and subcircuit
    variable ports {EN VDD VDDL VDL HOLD VGB VCAS VSS}

    # Header: sg13_hv_pmos at its least length, its on-resistance times
    # width at slow_hot (ss, 85 C, 1.8 V of gate drive, 50 mV across) in
    # ohm um and its gate capacitance when on in F per um (tt, 2 V), both
    # from ngspice operating points of a 100 um device; fingers of 10 um,
    # 40 to an instance
    variable header_length 0.45
    variable header_ron_um 11817.0
    variable header_cgg 2.2e-15
    variable finger 10.0
    variable row_fingers 40

    # Buffer: four inverters from the level shifter to the header's gate,
    # the last given this share of the wake budget to pull the gate through
    # the whole drain-line supply at slow_hot, with the hv NMOS current per
    # um at 1.8 V of gate and drain (ss, 85 C); the first NMOS in um
    variable stages 4
    variable last_share 0.05
    variable nmos_current 130e-6
    variable first_nmos 1.5

    # Level shifter: hv NMOS and PMOS current per um at slow_cold_high, the
    # NMOS gate at VDD 1.08 V and the PMOS at VDDL 2.2 V (ss, -40 C, L 0.45
    # um), the PMOS size in um and the strength the NMOS must hold over it
    variable shifter_nmos_current 22.2e-6
    variable shifter_pmos_current 78.0e-6
    variable shifter_pmos {w 1.0 l 1.0}
    variable shifter_margin 4.0

    # VGB keeper: a PTAT core of one npn13G2 against eight at this current
    # in A, and a diode of the gain cell's length and this width in um fed
    # at this share of the cells' current density at 27 C
    # The narrow diode needs less density than the cells for the same VGS;
    # a DC run of the driver put the keeper within 4 mV of the bias cell's
    # VGB at tt, slow_hot and fast_cold with this share.
    variable keeper_core 1e-6
    variable keeper_emitters 8
    variable keeper_width 0.5
    variable keeper_share 0.59

    # VCAS keeper: a divider of VDDL of this total resistance in ohm, whose
    # tap sits at this share of VDDL plus the diode's core current through
    # the tap's resistance, and the follower and its diode in um
    # The share puts the keeper at 1.28 V at VDDL 2.2 V and 85 C, where the
    # lift is greatest, under the 1.32 V rating by the few mV that the edges
    # couple in, and it follows VDDL so that a cascode at wake meets the
    # line's step with VCAS as high as the rating allows.
    variable vcas_divider 250e3
    variable vcas_share 0.546
    variable divider_width 0.5
    variable follower {w 10.0 l 0.5}

    # Boltzmann constant over the electron charge in V/K
    variable k_over_q 8.617333e-5
}

# Check that the sizes hold what the driver is sized from
proc ::ladder::driver::check_sizes {sizes} {
    foreach path {{spec stages} {spec vdrain_v} {spec wake_ns} {m1 w_um} {m1 l_um} {bias scale}
            {budgets slow_hot current_ma}} {
        if {![dict exists $sizes {*}$path]} {
            error "driver: the sizes hold no [join $path { }]"
        }
    }
}

# Sizes of the driver from the amplifier's sizes and the wake budget
proc ::ladder::driver::size {sizes} {
    variable header_length
    variable header_ron_um
    variable header_cgg
    variable finger
    variable row_fingers
    variable stages
    variable last_share
    variable nmos_current
    variable first_nmos
    variable shifter_nmos_current
    variable shifter_pmos_current
    variable shifter_pmos
    variable shifter_margin
    variable keeper_core
    variable keeper_emitters
    variable keeper_width
    variable keeper_share
    variable k_over_q
    check_sizes $sizes
    set spec [dict get $sizes spec]
    lassign [::ladder::size::supplies $spec [::ladder::size::case slow_hot]] vdrain_slow

    # Header: the drop at slow_hot's current within the drain line's share
    set current [expr {[dict get $spec stages] * [dict get $sizes budgets slow_hot current_ma] * 1e-3 \
        + $::ladder::size::bias_vdl_current}]
    set drop $::ladder::size::header_drop
    set width_needed [expr {$header_ron_um * $current / $drop}]
    set fingers [expr {int(ceil($width_needed / $finger))}]
    set rows [expr {int(ceil(double($fingers) / $row_fingers))}]
    set fingers [expr {$rows * int(ceil(double($fingers) / $rows))}]
    set width [expr {$fingers * $finger}]
    set ohm [expr {$header_ron_um / $width}]
    set gate [expr {$width * $header_cgg}]

    # Buffer: the last NMOS pulls the gate through VDDL in its share of the budget
    set budget [expr {[dict get $spec wake_ns] * 1e-9}]
    set last_time [expr {$last_share * $budget}]
    set last_needed [expr {$gate * $vdrain_slow / ($nmos_current * $last_time)}]
    set last_fingers [expr {int(ceil($last_needed / $finger))}]
    set last [expr {$last_fingers * $finger}]
    set fanout [expr {pow($last / $first_nmos, 1.0 / ($stages - 1))}]
    set buffer {}
    for {set index 0} {$index < $stages} {incr index} {
        set nmos [expr {$index == $stages - 1 ? $last : $first_nmos * pow($fanout, $index)}]
        set nmos_fingers [expr {max(1, int(ceil($nmos / $finger)))}]
        set nmos [expr {$index == $stages - 1 ? $last : round($nmos * 2) / 2.0}]
        lappend buffer [dict create n_w_um $nmos n_ng $nmos_fingers p_w_um [expr {2 * $nmos}] \
            p_ng [expr {max(1, int(ceil(2 * $nmos / $finger)))}]]
    }

    # Level shifter: the NMOS on VDD outdrives the PMOS on VDDL at slow_cold_high
    set pmos_strength [expr {$shifter_pmos_current * [dict get $shifter_pmos w] * $header_length / [dict get $shifter_pmos l]}]
    set nmos_width [expr {2 * ceil($shifter_margin * $pmos_strength / $shifter_nmos_current / 2)}]
    set ratio [expr {$nmos_width * $shifter_nmos_current / $pmos_strength}]

    # Keeper of VGB: a PTAT core and a narrow diode at the cells' density
    set vt [expr {$k_over_q * 300.15}]
    set rk [expr {$vt * log($keeper_emitters) / $keeper_core}]
    set density [expr {[dict get $sizes bias scale] / ([dict get $sizes m1 w_um] * 1e-6)}]
    set keeper_current [expr {$keeper_share * $density * $keeper_width * 1e-6}]
    set copies [expr {int(round($keeper_current / $keeper_core))}]

    # Keeper of VCAS: the divider's tap, lifted by the diode's core current
    variable vcas_divider
    variable vcas_share
    variable divider_width
    variable follower
    set lower [expr {$vcas_share * $vcas_divider}]
    set upper [expr {$vcas_divider - $lower}]
    set lift [expr {$keeper_core * $lower * $upper / $vcas_divider}]

    set header [dict create w_um $width ng $fingers rows $rows l_um $header_length ohm_slow_hot $ohm \
        current_ma [expr {$current * 1e3}] drop_mv [expr {$ohm * $current * 1e3}] gate_pf [expr {$gate * 1e12}]]
    set last_ns [expr {$gate * $vdrain_slow / ($nmos_current * $last) * 1e9}]
    check_header $header $last_ns [expr {$last_time * 1e9}]
    return [dict create \
        header $header \
        buffer [dict create stages $buffer fanout $fanout last_ns $last_ns] \
        shifter [dict create n_w_um $nmos_width p_w_um [dict get $shifter_pmos w] p_l_um [dict get $shifter_pmos l] \
            ratio $ratio] \
        keeper [dict create core_ua [expr {$keeper_core * 1e6}] rk_ohm $rk rk_l_um [::ladder::size::rppd_length $rk 1.0] \
            copies $copies diode_w_um $keeper_width diode_l_um [dict get $sizes m1 l_um] \
            diode_ua [expr {$copies * $keeper_core * 1e6}] cell_density_ua_per_um [expr {$density}] \
            vcas [dict create share $vcas_share lift_mv [expr {$lift * 1e3}] upper_ohm $upper lower_ohm $lower \
                r_w_um $divider_width upper_l_um [::ladder::size::rppd_length $upper $divider_width] \
                lower_l_um [::ladder::size::rppd_length $lower $divider_width] \
                follower_w_um [dict get $follower w] follower_l_um [dict get $follower l] cap_side_um 26]]]
}

# Refuse a header that drops more than the drain line's share at slow_hot's
# current, or whose gate the buffer cannot pull in its share of the wake
# budget, so that no header that would miss the wake row leaves the sizing
proc ::ladder::driver::check_header {header last_ns last_budget_ns} {
    variable header_ron_um
    set drop [expr {$header_ron_um / [dict get $header w_um] * [dict get $header current_ma]}]
    if {$drop > $::ladder::size::header_drop * 1e3 * (1 + 1e-9)} {
        error [format "driver: a header of %g um drops %.1f mV at %.2f mA, over the %g mV that the drain line allows" \
            [dict get $header w_um] $drop [dict get $header current_ma] [expr {$::ladder::size::header_drop * 1e3}]]
    }
    if {$last_ns > $last_budget_ns * (1 + 1e-9)} {
        error [format "driver: the buffer pulls the header's gate in %.2f ns, over its %.2f ns of the wake budget" \
            $last_ns $last_budget_ns]
    }
}

# Lines of the sizing report, each size with its reason
proc ::ladder::driver::report_lines {driver} {
    set header [dict get $driver header]
    set buffer [dict get $driver buffer]
    set shifter [dict get $driver shifter]
    set keeper [dict get $driver keeper]
    set widths {}
    foreach stage [dict get $buffer stages] {
        lappend widths [format %g [dict get $stage n_w_um]]
    }
    return [list \
        [format "size: header sg13_hv_pmos %g um (%d fingers at L %g um in %d rows), %.2f ohm at slow_hot, so %.1f mV at its %.2f mA, with %.2f pF of gate" \
            [dict get $header w_um] [dict get $header ng] [dict get $header l_um] [dict get $header rows] \
            [dict get $header ohm_slow_hot] [dict get $header drop_mv] [dict get $header current_ma] [dict get $header gate_pf]] \
        [format "size: header buffer of %d inverters, NMOS %s um (fan-out %.1f, PMOS twice as wide), the last pulling the header's gate through VDDL in %.2f ns at slow_hot" \
            [llength [dict get $buffer stages]] [join $widths { / }] [dict get $buffer fanout] [dict get $buffer last_ns]] \
        [format "size: level shifter NMOS %g um against PMOS %g um by %g um, %.1f times as strong at slow_cold_high with VDD 1.08 V and VDDL 2.2 V" \
            [dict get $shifter n_w_um] [dict get $shifter p_w_um] [dict get $shifter p_l_um] [dict get $shifter ratio]] \
        [format "size: VGB keeper, a %.1f uA PTAT core (RK %.0f ohm, rppd 1 um by %g um) copied %d times into a %g um by %g um diode, %.1f uA/um against the cells' %.1f uA/um" \
            [dict get $keeper core_ua] [dict get $keeper rk_ohm] [dict get $keeper rk_l_um] [dict get $keeper copies] \
            [dict get $keeper diode_w_um] [dict get $keeper diode_l_um] \
            [expr {[dict get $keeper diode_ua] / [dict get $keeper diode_w_um]}] [dict get $keeper cell_density_ua_per_um]] \
        [format "size: VCAS keeper at %.3f of VDDL plus %.0f mV at 27 C (RKA %.0f ohm and RKB %.0f ohm, rppd %g um wide), so %.3f V at VDDL 2.2 V and 85 C under the 1.32 V rating, copied onto VCAS by a %g um by %g um follower" \
            [dict get $keeper vcas share] [dict get $keeper vcas lift_mv] [dict get $keeper vcas upper_ohm] \
            [dict get $keeper vcas lower_ohm] [dict get $keeper vcas r_w_um] \
            [expr {[dict get $keeper vcas share] * 2.2 + [dict get $keeper vcas lift_mv] * 1e-3 * 358.15 / 300.15}] \
            [dict get $keeper vcas follower_w_um] [dict get $keeper vcas follower_l_um]]]
}

# Devices of the cell, each {name symbol pins parameters}
proc ::ladder::driver::devices {sizes} {
    if {![dict exists $sizes driver]} {
        error "driver: the sizes hold no driver"
    }
    set driver [dict get $sizes driver]
    set found {}
    set add {{name symbol pins parameters} {
        upvar found found
        lappend found [list $name $symbol $pins $parameters]
    }}
    set mos {{width length fingers} {
        list w [format %gu $width] l [format %gu $length] ng $fingers
    }}

    # Input inverter on VDD
    apply $add MI1 sg13_lv_pmos {D enb G EN S VDD B VDD} [apply $mos 2 0.13 1]
    apply $add MI2 sg13_lv_nmos {D enb G EN S VSS B VSS} [apply $mos 1 0.13 1]

    # Level shifter into VDDL; it wakes with EN low, since enb then holds xb low
    set shifter [dict get $driver shifter]
    set nmos [apply $mos [dict get $shifter n_w_um] 0.45 2]
    set pmos [apply $mos [dict get $shifter p_w_um] [dict get $shifter p_l_um] 1]
    apply $add ML1 sg13_hv_nmos {D xa G EN S VSS B VSS} $nmos
    apply $add ML2 sg13_hv_nmos {D xb G enb S VSS B VSS} $nmos
    apply $add ML3 sg13_hv_pmos {D xa G xb S VDDL B VDDL} $pmos
    apply $add ML4 sg13_hv_pmos {D xb G xa S VDDL B VDDL} $pmos

    # Buffer from xa, which falls first at a rising EN, to the header's gate
    set input xa
    set index 0
    set stages [dict get $driver buffer stages]
    foreach stage $stages {
        incr index
        set output [expr {$index == [llength $stages] ? "hg" : "b$index"}]
        apply $add MB${index}P sg13_hv_pmos [list D $output G $input S VDDL B VDDL] \
            [apply $mos [dict get $stage p_w_um] 0.45 [dict get $stage p_ng]]
        apply $add MB${index}N sg13_hv_nmos [list D $output G $input S VSS B VSS] \
            [apply $mos [dict get $stage n_w_um] 0.45 [dict get $stage n_ng]]
        set input $output
    }

    # HOLD, high in sleep, and its complements
    # HOLD rises through a weak PMOS, so that at a falling EN the bias cell
    # still runs while VDL and the drain line fall, and its VCAS follows the
    # line down; it falls at once at a rising EN.
    apply $add MH1P sg13_hv_pmos {D holdb G xa S VDDL B VDDL} [apply $mos 2 0.45 1]
    apply $add MH1N sg13_hv_nmos {D holdb G xa S VSS B VSS} [apply $mos 1 0.45 1]
    apply $add MH2P sg13_hv_pmos {D HOLD G holdb S VDDL B VDDL} [apply $mos 0.3 2 1]
    apply $add MH2N sg13_hv_nmos {D HOLD G holdb S VSS B VSS} [apply $mos 2 0.45 1]
    apply $add MH3P sg13_hv_pmos {D holdd G HOLD S VDDL B VDDL} [apply $mos 2 0.45 1]
    apply $add MH3N sg13_hv_nmos {D holdd G HOLD S VSS B VSS} [apply $mos 1 0.45 1]

    # Header from VDDL to VDL, as rows of equal instances
    set header [dict get $driver header]
    set per_row [expr {[dict get $header ng] / [dict get $header rows]}]
    for {set row 1} {$row <= [dict get $header rows]} {incr row} {
        apply $add MP$row sg13_hv_pmos {D VDL G hg S VDDL B VDDL} \
            [apply $mos [expr {$per_row * [dict get $header w_um] / [dict get $header ng]}] [dict get $header l_um] $per_row]
    }

    # VGB keeper: a PTAT core from VDDL, one npn13G2 against eight
    set keeper [dict get $driver keeper]
    set mirror [apply $mos 2 4 1]
    apply $add MK1 sg13_hv_pmos {D k1 G k1 S VDDL B VDDL} $mirror
    apply $add MK2 sg13_hv_pmos {D kb G k1 S VDDL B VDDL} $mirror
    apply $add QK1 npn13G2 {C kb B kb E VSS S VSS} {Nx 1}
    for {set index 1} {$index <= $::ladder::driver::keeper_emitters} {incr index} {
        apply $add QK2_$index npn13G2 {C k1 B kb E ke S VSS} {Nx 1}
    }
    apply $add RK rppd {P ke M VSS} [list w 1u l [format %gu [dict get $keeper rk_l_um]] body VSS b 0]

    # Start-up: a weak PMOS lifts ks while the core is off, and a copy of
    # the core current holds ks low once it runs
    apply $add MK3 sg13_hv_pmos {D ks G VSS S VDDL B VDDL} [apply $mos 0.3 40 1]
    apply $add MK4 sg13_hv_pmos {D kn G k1 S VDDL B VDDL} $mirror
    apply $add MK5 sg13_hv_nmos {D kn G kn S VSS B VSS} [apply $mos 1 4 1]
    apply $add MK6 sg13_hv_nmos {D ks G kn S VSS B VSS} [apply $mos 1 4 1]
    apply $add MK7 sg13_hv_nmos {D k1 G ks S VSS B VSS} [apply $mos 0.3 1 1]

    # Copies of the core into the diode, which reaches VGB through a switch while HOLD is high
    set copies [dict get $keeper copies]
    apply $add MK8 sg13_hv_pmos {D kg G k1 S VDDL B VDDL} [apply $mos [expr {2 * $copies}] 4 $copies]
    apply $add MK9 sg13_lv_nmos {D kg G kg S VSS B VSS} \
        [apply $mos [dict get $keeper diode_w_um] [dict get $keeper diode_l_um] 1]
    apply $add MK10 sg13_hv_nmos {D kg G HOLD S VGB B VSS} [apply $mos 2 0.45 1]

    # VCAS keeper: a follower of a matched diode copies the tap vk of a
    # divider of VDDL onto VCAS while HOLD is high
    # The follower sources, which brings VCAS back up quickly after it has
    # followed the line down at a falling EN. It draws from VDDL, because
    # VDD may sit at 1.08 V while VDDL is at 2.2 V, where the keeper must
    # reach 1.27 V.
    set vcas [dict get $keeper vcas]
    set follower [apply $mos [dict get $vcas follower_w_um] [dict get $vcas follower_l_um] 2]
    set width [format %gu [dict get $vcas r_w_um]]
    apply $add RKA rppd {P VDDL M vk} [list w $width l [format %gu [dict get $vcas upper_l_um]] body VSS b 0]
    apply $add RKB rppd {P vk M VSS} [list w $width l [format %gu [dict get $vcas lower_l_um]] body VSS b 0]
    apply $add MK11 sg13_hv_pmos {D gn G k1 S VDDL B VDDL} $mirror
    apply $add MK12 sg13_lv_nmos {D gn G gn S vk B VSS} $follower
    apply $add CK1 cap_cmim {c0 gn c1 VSS} [list w [format %gu [dict get $vcas cap_side_um]] l [format %gu [dict get $vcas cap_side_um]]]
    apply $add MK13 sg13_lv_nmos {D kf G gn S VCAS B VSS} $follower
    apply $add MK14 sg13_hv_pmos {D kf G holdd S VDDL B VDDL} [apply $mos 20 0.45 2]

    # Sink one core copy from VCAS while HOLD is high, so that VCAS also
    # settles to the keeper's level from above
    apply $add MK15 sg13_hv_nmos {D ks2 G kn S VSS B VSS} [apply $mos 1 4 1]
    apply $add MK16 sg13_hv_nmos {D VCAS G HOLD S ks2 B VSS} [apply $mos 1 0.45 1]

    # Hold the follower's drain at VDDL while its switch is open
    # Left floating at work, the node sat where picoamps balance, and
    # ngspice took ten times as long over every step of the wake bench.
    apply $add MK17 sg13_hv_pmos {D kf G VSS S VDDL B VDDL} [apply $mos 0.3 10 1]
    return $found
}

# Levels of the logic nets while EN is low, each net to 0, VDD or VDDL
# The level shifter holds xa at VDDL, and the buffer's outputs alternate
# from there to the header's gate.
proc ::ladder::driver::asleep {sizes} {
    set found [dict create enb VDD xa VDDL xb 0]
    set stages [dict get $sizes driver buffer stages]
    set level VDDL
    for {set index 1} {$index <= [llength $stages]} {incr index} {
        set level [expr {$level eq "VDDL" ? 0 : "VDDL"}]
        dict set found [expr {$index == [llength $stages] ? "hg" : "b$index"}] $level
    }
    return [dict merge $found [dict create holdb 0 HOLD VDDL holdd 0]]
}

# Subcircuit text of the cell, in the form that xschem writes
proc ::ladder::driver::spice {sizes} {
    variable ports
    return [::ladder::xschem::spice enable_driver $ports [devices $sizes]]
}

# xschem schematic of the cell
proc ::ladder::driver::schematic {sizes} {
    variable ports
    return [::ladder::xschem::schematic "Enable driver, written by friar-ladder schematic from the sizes" $ports [devices $sizes]]
}

# Views of the cell for the schematic step
proc ::ladder::driver::views {sizes} {
    variable ports
    set driver [dict get $sizes driver]
    return [dict create ports $ports schematic [schematic $sizes] summary [format \
        "enable_driver with a %g um header in %d rows, %.2f ohm at slow_hot, and a %.0f uA VGB keeper" \
        [dict get $driver header w_um] [dict get $driver header rows] [dict get $driver header ohm_slow_hot] \
        [dict get $driver keeper diode_ua]]]
}

package provide ladder::driver 0.1
