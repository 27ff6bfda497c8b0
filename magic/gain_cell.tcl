# Gain cell layout

drc off
set who gain_cell
source [file join [file dirname [info script]] common.tcl]
remove_views {gain_cell.mag gain_cell_lm.mag sg13_lv_nmos_*.mag rppd_*.mag cap_cmim_*.mag}
puts "gain_cell: building in [pwd]"

# Read the devices of subcircuit gain_cell from the netlist
set netlist [netlist_path]
set devices [read_devices $netlist gain_cell]

# Check each device's model and nets against the wiring drawn below
foreach {name model nodes} {
    M1 sg13_lv_nmos {mid1 G VSS VSS}
    Lm inductor2 {mid2 mid1 VSS}
    M2 sg13_lv_nmos {D cg mid2 VSS}
    R1 rppd {VCAS cg VSS}
    C1 cap_cmim {cg VSS}
} {
    if {![dict exists $devices $name]} {
        stop_run "device $name is not in $netlist"
    }
    set device [dict get $devices $name]
    if {[dict get $device model] ne $model || [dict get $device nodes] ne $nodes} {
        stop_run "$name is [dict get $device model] on [dict get $device nodes], the layout draws $model on $nodes"
    }
    if {[dict exists $device params m] && [dict get $device params m] != 1} {
        stop_run "$name has m = [dict get $device params m], which this layout does not draw"
    }
}
if {[dict size $devices] != 5} {
    stop_run "the netlist holds [dict keys $devices], the layout draws M1, Lm, M2, R1 and C1"
}

# Read one size of a device in um, rounded to the 5 nm grid
proc size_um {name key} {
    global devices
    return [expr {round([spice_um [dict get $devices $name params $key]] / 0.005) * 0.005}]
}

# Read the spiral record
source ../gds/gain_cell_lm.tcl
set lead_a_x [dict get $spiral la_x]
set lead_b_x [dict get $spiral lb_x]
set lead_y [dict get $spiral lead_y]
set lead_w [dict get $spiral w]
set marker_half [dict get $spiral half]

# Check that the spiral was drawn from the netlist's Lm
# The spiral is drawn in its own make step, so a stale record would leave
# a layout that LVS refuses.
foreach {key drawn} [list w $lead_w s [dict get $spiral s] d [expr {[dict get $spiral dout] - 2 * $lead_w}]] {
    if {abs([size_um Lm $key] - $drawn) > 0.001} {
        stop_run "the spiral has $key = $drawn um, the netlist's Lm [size_um Lm $key] um"
    }
}

# Read the spiral with its own layers
gds readonly true
gds read ../gds/gain_cell_lm.gds
load gain_cell
units microns

# Paint one rectangle, off the grid where the coordinates are
# This replaces the snapped rect of common.tcl, also inside the shared
# procedures that the gain cell calls, such as draw_tap_ring.
proc rect {type x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $type
}

# Paint one rectangle of several stacked types
proc stack {types x1 y1 x2 y2} {
    foreach type $types {
        rect $type $x1 $y1 $x2 $y2
    }
}

# Check the size of a generated cell
# The wiring below is drawn against the generator's own geometry, so a kit
# update that moves it must stop the build instead of leaving opens.
proc expect_size {use width height} {
    select cell $use
    set found [box values]
    set found_width [expr {[lindex $found 2] - [lindex $found 0]}]
    set found_height [expr {[lindex $found 3] - [lindex $found 1]}]
    if {abs($found_width - $width) > 0.001 || abs($found_height - $height) > 0.001} {
        stop_run "$use is $found_width x $found_height um, expected $width x $height um"
    }
    select clear
}

# Place the spiral with its ring centred on the origin
box 0 0 0 0
getcell gain_cell_lm child 0 0 parent 0 0
puts "gain_cell: spiral placed, leads at x = $lead_a_x and $lead_b_x um"

# Work out a transistor's geometry, in um from the generated cell's centre
# The generator gives fingers at a pitch of l + 0.38 um and diffusion from
# -f/2 - 0.095 to f/2 - 0.095 for fingers f wide. With botc 0 it draws gate
# contacts only at the top, 0.14 um to 0.30 um above the diffusion.
proc fet_geometry {name} {
    set fingers [expr {int(round([dict get $::devices $name params ng]))}]
    set length [size_um $name l]
    set finger [expr {round([size_um $name w] / $fingers / 0.005) * 0.005}]
    if {abs($finger * $fingers - [size_um $name w]) > 0.001} {
        stop_run "$name is [size_um $name w] um in $fingers fingers, which are off the 5 nm grid"
    }
    if {$fingers % 2 != 0} {
        stop_run "$name has $fingers fingers, and the layout leads an even count to its two buses"
    }
    set pitch [expr {$length + 0.38}]
    set diffusion_top [expr {$finger / 2.0 - 0.095}]
    return [dict create fingers $fingers length $length finger $finger pitch $pitch \
        half_width [expr {$fingers * $pitch / 2.0 + 0.15}] half_height [expr {$finger / 2.0 + 0.275}] \
        strip_first [expr {-$fingers * $pitch / 2.0}] top $diffusion_top bottom [expr {$diffusion_top - $finger}] \
        gate [expr {$diffusion_top + 0.22}]]
}

# Place one transistor and strap its fingers
# Even strips carry via1 and metal2 and are led up to the via stack, odd
# strips are metal1 only and are led down to a metal1 bus.
proc place_fet {name cx cy gate_side} {
    set geometry [fet_geometry $name]
    dict with geometry {}
    set use [string tolower $name]
    box [expr {$cx - $half_width}] [expr {$cy - $half_height}] [expr {$cx - $half_width}] [expr {$cy - $half_height}]
    magic::gencell sg13g2::sg13_lv_nmos $use w [format %g $finger] nf $fingers l [format %g $length] \
        conn_gates 1 viagate 0 botc 0 viasrc 0 guard 0
    expect_size $use [expr {2 * $half_width}] [expr {2 * $half_height}]

    # Lead the even strips up to the top bus
    for {set k 0} {$k <= $fingers} {incr k 2} {
        set x [expr {$cx + $strip_first + $k * $pitch}]
        rect metal2 [expr {$x - 0.1}] [expr {$cy + $top - 0.155}] [expr {$x + 0.1}] [expr {$cy + $top + 0.695}]
    }

    # Stack the top bus up to TopMetal2
    set bus [expr {$cy + $top + 0.695}]
    stack {metal2 via2 via3 via4 via5 via6 metal7} \
        [expr {$cx - $half_width}] $bus [expr {$cx + $half_width}] [expr {$bus + 3.0}]
    rect metal6 [expr {$cx - $half_width - 0.5}] [expr {$bus - 0.5}] [expr {$cx + $half_width + 0.5}] [expr {$bus + 3.5}]

    # Lead the odd strips down to the bottom bus
    for {set k 1} {$k < $fingers} {incr k 2} {
        set x [expr {$cx + $strip_first + $k * $pitch}]
        rect metal1 [expr {$x - 0.13}] [expr {$cy + $bottom - 0.155}] [expr {$x + 0.13}] [expr {$cy + $bottom + 0.145}]
    }
    rect metal1 [expr {$cx - $half_width}] [expr {$cy + $bottom - 1.055}] [expr {$cx + $half_width}] [expr {$cy + $bottom - 0.155}]

    # Bring the gate bar out to a via1 pad
    set bar_low [expr {$cy + $top + 0.14}]
    set bar_high [expr {$cy + $top + 0.30}]
    set pad_low [expr {$cy + $gate - 0.3}]
    set pad_high [expr {$cy + $gate + 0.3}]
    if {$gate_side > 0} {
        rect metal1 [expr {$cx + $half_width - 0.25}] $bar_low [expr {$cx + $half_width + 1.05}] $bar_high
        rect via1 [expr {$cx + $half_width + 0.45}] $pad_low [expr {$cx + $half_width + 1.05}] $pad_high
    } else {
        rect metal1 [expr {$cx - $half_width - 1.05}] $bar_low [expr {$cx - $half_width + 0.25}] $bar_high
        rect via1 [expr {$cx - $half_width - 1.05}] $pad_low [expr {$cx - $half_width - 0.45}] $pad_high
    }
    puts [format "gain_cell: %s w=%gu x %d l=%gu placed at (%.3f, %.3f)" $name $finger $fingers $length $cx $cy]
    return $geometry
}

# Floor plan, in um from the spiral's centre
# The devices sit below the IND marker, with M2 under lead LA and M1 under
# lead LB, so each lead drops straight onto its own via stack. The guard
# ring, R1 and C1 keep their distances to the transistors' edges, so they
# follow the finger count.
set m1 [fet_geometry M1]
set m2 [fet_geometry M2]
set row_y [expr {-$marker_half - 12.5}]
set m1_x 11.0
set m2_x -11.0
set m1_half [dict get $m1 half_width]
set m2_half [dict get $m2 half_width]
set r1_x [expr {$m2_x - $m2_half - 3.25}]
set ring_left [expr {$r1_x - 2.5}]
set ring_right [expr {$m1_x + $m1_half + 2.75}]
set ring_bottom [expr {$row_y + min([dict get $m1 bottom], [dict get $m2 bottom]) - 2.755}]
set ring_top [expr {$row_y + max([dict get $m1 top], [dict get $m2 top]) + 5.345}]
set ring_width 0.4
set port_y [expr {$ring_bottom - 3.0}]
set gate_y [expr {$row_y + [dict get $m2 gate]}]
set cg_stack_left [expr {$ring_left - 2.8}]
set cg_stack_right [expr {$ring_left - 0.8}]
set c1_width [expr {[size_um C1 w] + 1.2}]
set c1_height [expr {[size_um C1 l] + 1.2}]
set c1_right [expr {$cg_stack_left - 2.0}]
set c1_left [expr {$c1_right - $c1_width}]
set c1_bottom [expr {$ring_bottom - 18.4}]

# Check that both via stacks lie under their leads
foreach {lead_x fet_x half} [list $lead_a_x $m2_x $m2_half $lead_b_x $m1_x $m1_half] {
    if {abs($lead_x - $fet_x) + $half > $lead_w / 2 + 0.001} {
        stop_run "a lead $lead_w um wide at x = $lead_x does not cover the via stack at x = $fet_x"
    }
}

# Check that C1 lies under both of its straps and clear of the marker
if {$c1_bottom + $c1_height < $gate_y + 1.525 || $c1_bottom + $c1_height > -$marker_half - 2.0} {
    stop_run "C1 of [size_um C1 w] x [size_um C1 l] um does not reach the cascode gate strap below the IND marker"
}

# Place the common-source and cascode transistors
place_fet M1 $m1_x $row_y 1
place_fet M2 $m2_x $row_y -1

# Join lead LB to the M1 drain stack
set lead_top [expr {$lead_y + 0.5}]
rect metal7 [expr {$lead_b_x - $lead_w / 2}] [expr {$row_y + [dict get $m1 top] + 0.695}] \
    [expr {$lead_b_x + $lead_w / 2}] $lead_top

# Join lead LA to the M2 source stack
rect metal7 [expr {$lead_a_x - $lead_w / 2}] [expr {$row_y + [dict get $m2 top] + 0.695}] \
    [expr {$lead_a_x + $lead_w / 2}] $lead_top

# Place the cascode gate resistor
# The rppd generator gives a body of l with ends 0.43 um long, each end
# with a metal2 contact that starts 0.055 um past the body.
set r1_w [size_um R1 w]
set r1_l [size_um R1 l]
set r1_half [expr {$r1_l / 2 + 0.43}]
set r1_contact [expr {$r1_l / 2 + 0.055}]
set r1_pad [expr {$r1_w / 2 - 0.07}]
if {$row_y - $r1_half < $ring_bottom + 1.0 || $row_y + $r1_contact > $gate_y + 0.3} {
    stop_run "R1 of $r1_l um does not fit between the guard ring and the cascode gate"
}
box [expr {$r1_x - $r1_w / 2}] [expr {$row_y - $r1_half}] [expr {$r1_x - $r1_w / 2}] [expr {$row_y - $r1_half}]
magic::gencell sg13g2::rppd r1 w [format %g $r1_w] l [format %g $r1_l] bar 0 guard 0
expect_size r1 $r1_w [expr {2 * $r1_half}]
puts [format "gain_cell: R1 w=%gu l=%gu placed at (%.3f, %.3f)" $r1_w $r1_l $r1_x $row_y]

# Place the cascode gate bypass capacitor
box $c1_left $c1_bottom $c1_left $c1_bottom
magic::gencell sg13g2::cap_cmim c1 w [format %g [size_um C1 w]] l [format %g [size_um C1 l]]
expect_size c1 $c1_width $c1_height
puts [format "gain_cell: C1 %g x %g um placed at (%.3f, %.3f)" [size_um C1 w] [size_um C1 l] \
    [expr {$c1_left + $c1_width / 2}] [expr {$c1_bottom + $c1_height / 2}]]

# Draw the ptap guard ring around M1, M2 and R1
draw_tap_ring psubdiff psubdiffcont $ring_left $ring_bottom $ring_right $ring_top $ring_width 0.16

# Tie the M1 source bus to the ring
rect metal1 [expr {$m1_x - $m1_half}] [expr {$ring_bottom + 0.2}] [expr {$m1_x + $m1_half}] \
    [expr {$row_y + [dict get $m1 bottom] - 0.155}]

# Route the cascode gate to R1 and out to the C1 stack
rect metal2 $cg_stack_left [expr {$row_y + $r1_contact}] [expr {$m2_x - $m2_half - 0.45}] [expr {$gate_y + 0.3}]

# Stack the cascode gate up to TopMetal1 beside C1
# Magic leaves less TopMetal1 around a TopVia1 array than TV1.d asks for,
# so TopMetal1 is widened past the stack.
set cg_low [expr {$gate_y - 1.475}]
set cg_high [expr {$gate_y + 0.525}]
stack {metal2 via2 via3 via4 via5} $cg_stack_left $cg_low $cg_stack_right $cg_high
rect metal6 [expr {$cg_stack_left - 0.5}] [expr {$cg_low - 0.5}] [expr {$cg_stack_right + 0.5}] [expr {$cg_high + 0.5}]

# Strap the stack to the C1 top plate
rect metal6 [expr {$c1_right - 2.5}] $cg_low $cg_stack_right $cg_high

# Tie the C1 bottom plate to the ring
rect metal1 $cg_stack_left $ring_bottom [expr {$ring_left + $ring_width}] [expr {$ring_bottom + 2.0}]
stack {via1 via2 via3 via4} $cg_stack_left $ring_bottom $cg_stack_right [expr {$ring_bottom + 2.0}]
rect metal5 [expr {$c1_right - 0.7}] $ring_bottom $cg_stack_right [expr {$ring_bottom + 2.0}]

# Lead R1's lower end out as VCAS
rect metal2 [expr {$r1_x - $r1_pad}] $port_y [expr {$r1_x + $r1_pad}] [expr {$row_y - $r1_contact}]

# Lead the M2 drain bus out as D
set drain_bus [expr {$row_y + [dict get $m2 bottom] - 1.055}]
rect via1 [expr {$m2_x - 1.0}] $drain_bus [expr {$m2_x + 1.0}] [expr {$drain_bus + 0.6}]
rect metal2 [expr {$m2_x - 1.0}] $port_y [expr {$m2_x + 1.0}] [expr {$drain_bus + 0.6}]

# Lead the M1 gate out as G
set g_end [expr {$ring_right + 3.0}]
set m1_gate [expr {$row_y + [dict get $m1 gate]}]
rect metal2 [expr {$m1_x + $m1_half + 0.45}] [expr {$m1_gate - 0.3}] $g_end [expr {$m1_gate + 0.3}]

# Label the ports
port_label G 1 metal2 [expr {$g_end - 0.3}] $m1_gate
port_label D 2 metal2 $m2_x [expr {$port_y + 0.5}]
port_label VCAS 3 metal2 $r1_x [expr {$port_y + 0.5}]
port_label VSS 4 metal1 $m1_x [expr {$ring_bottom + 1.0}]

# Save the views
save_views ../gds/gain_cell_magic.gds
quit -noprompt
