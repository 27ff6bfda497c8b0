# Amplifier schematic and its coupling cards

package require ladder::size
package require ladder::feed
package require ladder::inductor
package require ladder::xschem

namespace eval ::ladder::amp {
    namespace export devices views couplings

    # Ports of the amplifier, in the order of its symbol and subcircuit
    variable ports {IN OUT EN VDD VDDL VSS}

    # Coupling capacitors: their reactance at the lowest frequency of the
    # mid band, as a share of Z0
    variable coupling_share 0.1
    variable low_edge 1e9

    # VDD bypass as a cap_cmim square of this side in um
    variable vdd_bypass_side 70.0

    # Model file of the coupling cards, under the project's root
    variable coupling_file models/dist_amp_k.spice

    # Instance of the amplifier in every bench, which the K cards address
    variable instance xdut
}


# Parameters of an inductor2 instance from a spiral's sizes
proc ::ladder::amp::spiral {record} {
    return [dict create w [format %gu [dict get $record w_um]] s [format %gu [dict get $record s_um]] \
        d [format %gu [dict get $record d_um]] nr_r [dict get $record nr_r]]
}

# Devices of the amplifier, each {name symbol pins parameters}
# The gate line runs from gin through half, full and half sections to gout,
# where RG ends it on VGB. The drain line runs from din, its reverse end on
# RD beside the choke, to dout. The enable driver's header switches VDDL
# onto vdl, and its HOLD releases the bias cell.
proc ::ladder::amp::devices {sizes} {
    variable coupling_share
    variable low_edge
    variable vdd_bypass_side
    foreach key {spec lines feed bias m1} {
        if {![dict exists $sizes $key]} {
            error "amp: the sizes hold no $key"
        }
    }
    set stages [dict get $sizes spec stages]
    set z0 [dict get $sizes spec z0_ohm]
    set lines [dict get $sizes lines]
    set feed [dict get $sizes feed]
    set found {}
    set add {{name symbol pins {parameters {}}} {
        upvar found found
        lappend found [list $name $symbol $pins $parameters]
    }}
    set mim {{side} {
        dict create w [format %gu $side] l [format %gu $side]
    }}

    # Ports behind the coupling capacitors
    set coupling [::ladder::size::mim_side [expr {1 / (2 * acos(-1) * $low_edge * $coupling_share * $z0)}]]
    apply $add CIN cap_cmim {c0 IN c1 gin} [apply $mim $coupling]
    apply $add COUT cap_cmim {c0 dout c1 OUT} [apply $mim $coupling]

    # Gate line, ended by RG on VGB
    set half [spiral [dict get $lines half_spiral]]
    set full [spiral [dict get $lines spiral]]
    apply $add LGH1 inductor2 {LA gin LB g1 SUB VSS} $half
    for {set index 1} {$index < $stages} {incr index} {
        apply $add LG$index inductor2 [list LA g$index LB g[expr {$index + 1}] SUB VSS] $full
    }
    apply $add LGH2 inductor2 [list LA g$stages LB gout SUB VSS] $half
    set resistor [dict create w [format %gu [dict get $feed rd_w_um]] l [format %gu [dict get $feed rd_l_um]] body VSS b 0]
    apply $add RG rppd {P gout M vgb} $resistor

    # Drain line, from its reverse end to the output
    apply $add LDH1 inductor2 {LA din LB d1 SUB VSS} $half
    for {set index 1} {$index < $stages} {incr index} {
        apply $add LD$index inductor2 [list LA d$index LB d[expr {$index + 1}] SUB VSS] $full
    }
    apply $add LDH2 inductor2 [list LA d$stages LB dout SUB VSS] $half

    # Reverse end: RD beside the choke from the switched supply
    apply $add RD rppd {P din M vdl} $resistor
    apply $add LCH inductor2 {LA din LB vdl SUB VSS} [spiral [dict get $feed choke]]

    # Gain cells, each drain tap topped up by its pad
    set pad [dict get $lines pad_side_um]
    for {set index 1} {$index <= $stages} {incr index} {
        apply $add xcell$index gain_cell [list G g$index D d$index VCAS vcas VSS VSS]
        apply $add CP$index cap_cmim [list c0 d$index c1 VSS] [apply $mim $pad]
    }

    # Bias cell, reading the drain line's level at its reverse end, and the
    # enable driver with its header and keepers
    apply $add xbias bias {VDD VDD VDL vdl HOLD hold VGB vgb VCAS vcas VLINE din VSS VSS}
    apply $add xdrv enable_driver {EN EN VDD VDD VDDL VDDL VDL vdl HOLD hold VGB vgb VCAS vcas VSS VSS}

    # Bypasses of VGB, VDL and VDD
    # VGB's bypass is the far end of RG, so it is sized like the coupling
    # capacitors; at 10 pF the gate line's end resonated near 0.7 GHz and
    # S11 reached -9 dB at 1 GHz.
    apply $add CGB cap_cmim {c0 vgb c1 VSS} [apply $mim $coupling]
    for {set index 1} {$index <= $::ladder::feed::bypass_count} {incr index} {
        apply $add CDL$index cap_cmim {c0 vdl c1 VSS} [apply $mim $::ladder::feed::bypass_side]
    }
    apply $add CDD cap_cmim {c0 VDD c1 VSS} [apply $mim $vdd_bypass_side]
    return $found
}

# Coupling cards of the planned floorplan, each {first second k}
# The three coupled pairs take the sizing's k and every other pair of
# spirals above the stray limit its computed k. Each k is raised from the
# spiral's inductance to that of the model's series inductor, which the
# card couples, so that the mutual inductance stays the computed one.
proc ::ladder::amp::couplings {sizes} {
    if {![dict exists $sizes coupling]} {
        error "amp: the sizes hold no coupling"
    }
    set coupling [dict get $sizes coupling]
    set stages [dict get $sizes spec stages]
    set pairs {}
    for {set index 1} {$index < $stages} {incr index} {
        lappend pairs [list lg$index ld$index [dict get $coupling k_model]]
    }
    lappend pairs {*}[dict get $coupling strays]
    set kinds [::ladder::couple::kinds $sizes]
    set placed [dict create]
    foreach spiral [::ladder::couple::floorplan $sizes [dict get $coupling gap_um] [dict get $coupling mirror]] {
        dict set placed [lindex $spiral 0] [lindex $spiral 1]
    }
    set found {}
    foreach pair $pairs {
        lassign $pair first second k
        set scale 1.0
        foreach name [list $first $second] {
            if {![dict exists $placed $name]} {
                error "amp: no spiral $name in the floorplan"
            }
            set geometry [dict get $kinds [dict get $placed $name]]
            set scale [expr {$scale * [::ladder::inductor::inductance {*}$geometry] \
                / [::ladder::inductor::series_inductance {*}$geometry]}]
        }
        lappend found [list $first $second [expr {$k * sqrt($scale)}]]
    }
    return $found
}


# Inductor that a K card names for a spiral of the floorplan
proc ::ladder::amp::inductor_name {name} {
    variable instance
    if {[regexp {^lm([0-9]+)$} $name -> index]} {
        return l.$instance.xcell$index.xlm.l1
    }
    return l.$instance.x$name.l1
}

# Model file of the coupling cards
proc ::ladder::amp::coupling_text {sizes} {
    set lines [list "* Generated by friar-ladder schematic from the sizes (make netlist)" \
        "* Coupling of the amplifier's spirals on the planned floorplan, for benches whose amplifier is $::ladder::amp::instance"]
    set index 0
    foreach pair [couplings $sizes] {
        lassign $pair first second k
        incr index
        lappend lines [format "k%d_%s_%s %s %s %.6f" $index $first $second [inductor_name $first] \
            [inductor_name $second] $k]
    }
    return [join $lines "\n"]
}

# Views of the amplifier for the schematic step
proc ::ladder::amp::views {sizes} {
    variable ports
    variable coupling_file
    package require ladder::couple
    package require ladder::biascell
    ::ladder::xschem::cell gain_cell {G D VCAS VSS}
    ::ladder::xschem::cell bias $::ladder::biascell::ports
    package require ladder::driver
    ::ladder::xschem::cell enable_driver $::ladder::driver::ports
    package require ladder::testbench
    set devices [devices $sizes]
    set couplings [couplings $sizes]
    set files [dict create $coupling_file [coupling_text $sizes]]
    foreach bench $::ladder::testbench::benches {
        dict set files xschem/tb_$bench.sch [::ladder::testbench::schematic $bench]
    }
    return [dict create ports $ports \
        schematic [::ladder::xschem::schematic "Distributed amplifier, written by friar-ladder schematic from the sizes" \
            $ports $devices] \
        files $files \
        summary [format "dist_amp with %d stages, %d devices and %d coupling cards" [dict get $sizes spec stages] \
            [llength $devices] [llength $couplings]]]
}

package provide ladder::amp 0.1
