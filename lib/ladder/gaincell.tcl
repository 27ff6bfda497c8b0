# Gain cell: cascode with peaking inductor

package require ladder::xschem

namespace eval ::ladder::gaincell {
    namespace export devices spice schematic views

    # Ports of the cell, in the order of its symbol and subcircuit
    variable ports {G D VCAS VSS}

    # Keys of the sizes that the cell is drawn from
    variable needed {m1 m2 lm cascode}
}

# Check that the sizes hold every key the cell needs
proc ::ladder::gaincell::check_sizes {sizes} {
    variable needed
    foreach key $needed {
        if {![dict exists $sizes $key]} {
            error "gaincell: the sizes hold no $key"
        }
    }
    if {![dict exists $sizes lm spiral]} {
        error "gaincell: the sizes hold no lm spiral"
    }
}

# Parameters of one transistor from its sizes
# The width of each finger must be whole on the 5 nm grid, since the
# layout draws the fingers that the netlist gives.
proc ::ladder::gaincell::mos {name size} {
    set width [dict get $size w_um]
    set fingers [dict get $size ng]
    set finger [expr {$width / $fingers}]
    if {abs($finger / 0.005 - round($finger / 0.005)) > 1e-6} {
        error "gaincell: $name fingers of [format %g $finger] um are off the 5 nm grid"
    }
    return [list w [format %gu $width] l [format %gu [dict get $size l_um]] ng $fingers]
}

# Devices of the cell, each {name symbol pins parameters}, pins as {pin net}
# The names and nets are those that the layout, LVS and the extraction use.
proc ::ladder::gaincell::devices {sizes} {
    check_sizes $sizes
    set spiral [dict get $sizes lm spiral]
    set cascode [dict get $sizes cascode]
    set found {}

    # Add the common-source device and the peaking inductor
    lappend found [list M1 sg13_lv_nmos {D mid1 G G S VSS B VSS} [mos M1 [dict get $sizes m1]]]
    lappend found [list Lm inductor2 {LA mid2 LB mid1 SUB VSS} [list w [format %gu [dict get $spiral w_um]] \
        s [format %gu [dict get $spiral s_um]] d [format %gu [dict get $spiral d_um]] nr_r [dict get $spiral nr_r]]]

    # Add the cascode and its gate's RC
    lappend found [list M2 sg13_lv_nmos {D D G cg S mid2 B VSS} [mos M2 [dict get $sizes m2]]]
    lappend found [list R1 rppd {P VCAS M cg} [list w [format %gu [dict get $cascode r_w_um]] \
        l [format %gu [dict get $cascode r_l_um]] body VSS b 0]]
    set side [format %gu [dict get $cascode bypass_side_um]]
    lappend found [list C1 cap_cmim {c0 cg c1 VSS} [list w $side l $side]]
    return $found
}

# Subcircuit text of the cell, in the form that xschem writes
proc ::ladder::gaincell::spice {sizes} {
    variable ports
    return [::ladder::xschem::spice gain_cell $ports [devices $sizes]]
}

# xschem schematic of the cell
proc ::ladder::gaincell::schematic {sizes} {
    variable ports
    return [::ladder::xschem::schematic "Gain cell, written by friar-ladder schematic from the sizes" $ports [devices $sizes]]
}

# Views of the cell for the schematic step: its ports, schematic and a line
# that says what was sized
proc ::ladder::gaincell::views {sizes} {
    variable ports
    set text [schematic $sizes]
    set words {}
    foreach name {M1 M2} {
        set size [dict get $sizes [string tolower $name]]
        lappend words [format "%s %g um (%d fingers of %g um, l %g um)" $name [dict get $size w_um] \
            [dict get $size ng] [expr {[dict get $size w_um] / [dict get $size ng]}] [dict get $size l_um]]
    }
    set spiral [dict get $sizes lm spiral]
    set cascode [dict get $sizes cascode]
    lappend words [format "Lm w %g um s %g um d %g um" [dict get $spiral w_um] [dict get $spiral s_um] [dict get $spiral d_um]] \
        [format "R1 %g um by %g um" [dict get $cascode r_w_um] [dict get $cascode r_l_um]] \
        [format "C1 %g um square" [dict get $cascode bypass_side_um]]
    return [dict create ports $ports schematic $text summary "gain_cell with [join $words {, }]"]
}

package provide ladder::gaincell 0.1
