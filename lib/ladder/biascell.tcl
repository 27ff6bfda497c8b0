# Bias cell: reference, cascode replica mirror and VCAS source

package require ladder::size
package require ladder::xschem

namespace eval ::ladder::biascell {
    namespace export design spice schematic views

    # Ports of the cell, in the order of its symbol and subcircuit
    variable ports {VDD VDL HOLD VGB VCAS VLINE VSS}

    # Core current of the reference at 27 C and typical rppd in A, the
    # emitter ratio of the npn13G2 pair, and the npn13G2 units on Q1's side
    # The kit draws an independent emitter-area spread for every npn13G2
    # instance whatever its Nx, so the pair is built of unit instances, whose
    # ΔVBE spread falls with the square root of their count.
    variable core_current 100e-6
    variable emitters 8
    variable reference_units 12

    # PTAT share of the reference that the cell builds
    variable ptat 1.0

    # PMOS fingers of the VDL domain: width and length in um
    # The mirror's share of the cell's spread over mismatch samples fell
    # from 1.8% to 0.8% when the length went from 0.5 um to 1 um at the
    # same W/L (bias_dc at tt, 300 samples, the mirrors' mismatch alone).
    variable p_finger 10.0
    variable p_length 1.0
    variable core_fingers 10

    # Fingers of the cascode replica, each as wide as the gain cell's and
    # each a device of its own
    # The kit draws the length spread once for each instance, so one-finger
    # instances spread less in sum than one device of the same fingers.
    variable replica_fingers 2

    # Share of the hand calculation's mirror ratio that centres the cell's
    # current on the sizing's: the DC bench finds the core about 3% over
    # VT ln 8 / R1 (ΔVBE 55.3 mV against 53.8 mV), and with this share P3
    # has 43 fingers at the built law and the three corners lie within 1.3%
    variable mirror_trim 0.958

    # Sinks of the two followers as multiples of the core current
    variable vgb_sink 5
    variable vcas_sink 3

    # VCAS divider from VLINE: share, resistance beside the tap in ohm, and
    # the current of the level-shift diode in A
    variable divider_share 0.87
    variable divider_parallel 6400.0
    variable shift_current 20e-6

    # Resistor from the replica loop's node to VGB in ohm
    # It keeps the loop's start from dragging VGB, which the keeper holds
    # in sleep, and with VGB's bypass it puts a zero in the loop.
    variable release_ohm 2000.0

    # Boltzmann constant over the electron charge in V/K
    variable k_over_q 8.617333e-5

}


# Sizes of the cell from the amplifier's sizes
# The replica is replica_fingers of the gain cell's fingers, so the cell
# carries the replica's current times the finger ratio. The reference is
# the difference of two base-emitter voltages across R1, so its current
# is VT ln(emitters) / R1 and follows absolute temperature over rppd.
proc ::ladder::biascell::design {sizes} {
    variable core_current
    variable emitters
    variable p_finger
    variable core_fingers
    variable replica_fingers
    variable divider_share
    variable divider_parallel
    variable k_over_q
    foreach key {m1 bias} {
        if {![dict exists $sizes $key]} {
            error "biascell: the sizes hold no $key"
        }
    }
    set m1 [dict get $sizes m1]
    set fingers [dict get $m1 ng]
    if {$fingers % $replica_fingers != 0} {
        error "biascell: $fingers fingers of M1 are no whole multiple of the replica's $replica_fingers"
    }
    set ratio [expr {$fingers / $replica_fingers}]
    set finger [expr {[dict get $m1 w_um] / $fingers}]
    set cell_current [dict get $sizes bias scale]
    set reference [expr {$cell_current / $ratio}]
    set vt [expr {$k_over_q * 300.15}]
    set r1 [expr {$vt * log($emitters) / $core_current}]
    variable mirror_trim
    set mirror [expr {int(round($mirror_trim * $reference / $core_current * $core_fingers))}]
    variable release_ohm
    set ra [expr {$divider_parallel / $divider_share}]
    set rb [expr {$divider_parallel / (1 - $divider_share)}]
    return [dict create ratio $ratio finger_um $finger replica_w_um [expr {$replica_fingers * $finger}] \
        cell_current_ma [expr {$cell_current * 1e3}] reference_ma [expr {$reference * 1e3}] \
        core_ua [expr {$core_current * 1e6}] r1_ohm $r1 r1_l_um [::ladder::size::rppd_length $r1 2.0] \
        mirror_fingers $mirror l_um [dict get $m1 l_um] \
        ra_ohm $ra ra_l_um [::ladder::size::rppd_length $ra 1.0] rb_ohm $rb rb_l_um [::ladder::size::rppd_length $rb 1.0] \
        ri_ohm $release_ohm ri_l_um [::ladder::size::rppd_length $release_ohm 1.0] \
        ptat $::ladder::biascell::ptat law_ptat [dict get $sizes bias ptat]]
}

# Devices of the cell, each {name symbol pins parameters}, pins as {pin net}
proc ::ladder::biascell::devices {design} {
    variable emitters
    variable p_finger
    variable p_length
    variable core_fingers
    variable replica_fingers
    variable vgb_sink
    variable vcas_sink
    set pmos [list sg13_hv_pmos]
    set found {}
    set add {{name symbol pins parameters} {
        upvar found found
        lappend found [list $name $symbol $pins $parameters]
    }}
    set p [list {fingers finger length} {
        list w [format %gu [expr {$fingers * $finger}]] l [format %gu $length] ng $fingers
    } ::ladder::biascell]

    # Reference: a PMOS mirror forces equal currents into the units of Q1
    # and the eight times as many units of Q2, whose R1 takes the difference
    # of their VBE
    variable reference_units
    apply $add P1 sg13_hv_pmos {D c1 G c1 S VDL B VDL} [apply $p $core_fingers $p_finger $p_length]
    apply $add P2 sg13_hv_pmos {D b G c1 S VDL B VDL} [apply $p $core_fingers $p_finger $p_length]
    for {set index 1} {$index <= $reference_units} {incr index} {
        apply $add Q1_$index npn13G2 {C b B b E VSS S VSS} {Nx 1}
    }
    for {set index 1} {$index <= $emitters * $reference_units} {incr index} {
        apply $add Q2_$index npn13G2 {C c1 B b E e2 S VSS} {Nx 1}
    }
    apply $add R1 rppd {P e2 M VSS} [list w 2u l [format %gu [dict get $design r1_l_um]] body VSS b 0]

    # Start-up: while the core is off, ns is low, s rises and N5 pulls the
    # mirror on; a running core sinks s through N4
    # P14 is a gate capacitor that lifts s as VDL rises at a release, so that
    # N5 starts the core earlier than P6 alone, and VCAS lifts the cascodes'
    # gates while the drain line rises. It draws nothing once VDL has settled.
    # N4 is 8 um to hold s firmly against P14 while the core runs, because
    # with 4 um the linearity bench at slow_hot ran about nine times slower.
    # N5's width is a narrow choice at fast_cold (wake bench): 4 um left M2 of
    # cell 1 at 1.348 V, 6 um gives 1.314 V against the 1.32 V rating, and
    # 8 um or more overshoots the core, so that the first wake took 34 ns.
    apply $add P6 sg13_hv_pmos {D s G HOLD S VDL B VDL} {w 1u l 1u ng 1}
    apply $add P14 sg13_hv_pmos {D VDL G s S VDL B VDL} {w 10u l 2u ng 1}
    apply $add N4 sg13_hv_nmos {D s G ns S VSS B VSS} {w 8u l 1u ng 1}
    apply $add N5 sg13_hv_nmos {D c1 G s S VSS B VSS} {w 6u l 0.45u ng 1}

    # HOLD, high in sleep on VDDL's level while VDL is down: an inverter on
    # VDL gives holdb, which pulls the mirror and the VCAS follower's gate to
    # VDL; HOLD pulls the start-up, the base node and the sinks' gate down
    apply $add P7 sg13_hv_pmos {D holdb G HOLD S VDL B VDL} {w 2u l 0.45u ng 1}
    apply $add N6 sg13_hv_nmos {D holdb G HOLD S VSS B VSS} {w 1u l 0.45u ng 1}
    apply $add P8 sg13_hv_pmos {D c1 G holdb S VDL B VDL} {w 2u l 0.45u ng 1}
    apply $add N7 sg13_hv_nmos {D s G HOLD S VSS B VSS} {w 1u l 0.45u ng 1}
    apply $add N8 sg13_hv_nmos {D b G HOLD S VSS B VSS} {w 1u l 0.45u ng 1}
    apply $add N16 sg13_hv_nmos {D ns G HOLD S VSS B VSS} {w 2u l 0.45u ng 1}

    # Copy of the core current into the NMOS sinks
    apply $add P4 sg13_hv_pmos {D ns G c1 S VDL B VDL} [apply $p $core_fingers $p_finger $p_length]
    apply $add N1 sg13_hv_nmos {D ns G ns S VSS B VSS} {w 4u l 1u ng 1}
    apply $add N2 sg13_hv_nmos {D vgi G ns S VSS B VSS} [list w [format %gu [expr {4.0 * $vgb_sink}]] l 1u ng $vgb_sink]

    # Replica: the reference into M1 and M2 of the gain cell's fingers,
    # whose drain sets vgi through the follower N11 from VDD, and vgi sets
    # VGB through RI
    apply $add P3 sg13_hv_pmos {D dr G c1 S VDL B VDL} [apply $p [dict get $design mirror_fingers] $p_finger $p_length]
    set replica [list w [format %gu [dict get $design finger_um]] l [format %gu [dict get $design l_um]] ng 1]
    for {set index 1} {$index <= $replica_fingers} {incr index} {
        apply $add MR1_$index sg13_lv_nmos {D xr G vgi S VSS B VSS} $replica
    }
    for {set index 1} {$index <= $replica_fingers} {incr index} {
        apply $add MR2_$index sg13_lv_nmos {D dr G VCAS S xr B VSS} $replica
    }
    apply $add N11 sg13_lv_nmos {D VDD G dr S vgi B VSS} {w 40u l 0.13u ng 8}
    apply $add RI rppd {P vgi M VGB} [list w 1u l [format %gu [dict get $design ri_l_um]] body VSS b 0]

    # Two diodes from dr to vgi hold N11's gate within its rating while the
    # replica is still off after a release
    apply $add N14 sg13_lv_nmos {D dr G dr S dc B VSS} {w 2u l 0.13u ng 1}
    apply $add N15 sg13_lv_nmos {D dc G dc S vgi B VSS} {w 2u l 0.13u ng 1}

    # VCAS: a share of VLINE, lowered by the diode P10 and followed by P11,
    # whose source P5 lifts; each PMOS sits in a well of its own
    # In sleep the driver's keeper holds VCAS while VDL is down, so P5 feeds
    # VCAS through P13, whose well is VCAS, and P11 sinks through N13; with
    # either joined straight to VCAS, a held VCAS would forward-bias P5's
    # drain into VDL or be pulled to ground.
    apply $add RA rppd {P VLINE M t} [list w 1u l [format %gu [dict get $design ra_l_um]] body VSS b 0]
    apply $add RB rppd {P t M VSS} [list w 1u l [format %gu [dict get $design rb_l_um]] body VSS b 0]
    apply $add P10 sg13_hv_pmos {D gp G gp S t B t} {w 2u l 0.45u ng 1}
    apply $add N12 sg13_hv_nmos {D gp G ns S VSS B VSS} {w 0.8u l 1u ng 1}
    apply $add P11 sg13_hv_pmos {D n11 G gp S VCAS B VCAS} [list w 30u l 0.45u ng 3]
    apply $add N13 sg13_hv_nmos {D n11 G holdb S VSS B VSS} {w 20u l 0.45u ng 2}
    apply $add P5 sg13_hv_pmos {D np5 G c1 S VDL B VDL} [apply $p [expr {$core_fingers * $vcas_sink}] $p_finger $p_length]
    apply $add P13 sg13_hv_pmos {D VCAS G HOLD S np5 B VCAS} {w 20u l 0.45u ng 2}

    # Ground P5's drain in sleep, when P5 and P13 both leave it floating
    # Left to leakage, the node slowed every step of ngspice's transients
    # through a sleep three to four times.
    apply $add N17 sg13_hv_nmos {D np5 G HOLD S VSS B VSS} {w 1u l 0.45u ng 1}
    apply $add P12 sg13_hv_pmos {D gp G holdb S VDL B VDL} {w 2u l 0.45u ng 1}
    return $found
}

# Subcircuit text of the cell, in the form that xschem writes
proc ::ladder::biascell::spice {design} {
    variable ports
    return [::ladder::xschem::spice bias $ports [devices $design]]
}

# xschem schematic of the cell: every device on a grid, each pin joined to
# its net by a label, and the ports as iopins
proc ::ladder::biascell::schematic {design} {
    variable ports
    return [::ladder::xschem::schematic "Bias cell, written by friar-ladder schematic from the sizes" $ports [devices $design]]
}

# Views of the cell for the schematic step: its ports, schematic and a line
# that says what was sized
proc ::ladder::biascell::views {sizes} {
    variable ports
    set design [design $sizes]
    return [dict create ports $ports schematic [schematic $design] summary [format \
        "bias with a replica of 1/%d, %.4f mA of reference for %.4f mA a cell, R1 %.1f ohm, P3 %d fingers" \
        [dict get $design ratio] [dict get $design reference_ma] [dict get $design cell_current_ma] \
        [dict get $design r1_ohm] [dict get $design mirror_fingers]]]
}

package provide ladder::biascell 0.1
