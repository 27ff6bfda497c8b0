# Gain cell layout

# Remove the views of an earlier run
# Generated cells carry a random suffix, and a stale gain_cell.mag would be
# loaded instead of a fresh cell, so every view this script writes is removed.
foreach stale [glob -nocomplain gain_cell.mag gain_cell_lm.mag sg13_lv_nmos_*.mag rppd_*.mag cap_cmim_*.mag] {
    file delete $stale
}
drc off
set who gain_cell
source [file join [file dirname [info script]] common.tcl]
puts "gain_cell: building in [pwd]"

# Read the spiral record
source ../gds/gain_cell_lm.tcl
set lead_a_x [dict get $spiral la_x]
set lead_b_x [dict get $spiral lb_x]
set lead_y [dict get $spiral lead_y]
set lead_w [dict get $spiral w]
set marker_half [dict get $spiral half]

# Read the spiral with its own layers
gds readonly true
gds read ../gds/gain_cell_lm.gds
load gain_cell
units microns

# Paint one rectangle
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

# Place a port label
proc port_label {name index type x y} {
    box [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    label $name c $type
    select area label
    port make $index
    select clear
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
        puts stderr "gain_cell: $use is $found_width x $found_height um, expected $width x $height um"
        quit -noprompt
    }
    select clear
}

# Place the spiral with its ring centred on the origin
box 0 0 0 0
getcell gain_cell_lm child 0 0 parent 0 0
puts "gain_cell: spiral placed, leads at x = $lead_a_x and $lead_b_x um"

# Transistor geometry, in um from the generated cell's centre
# With botc 0 the generator draws gate contacts only at the top, so the
# cell is not centred on its diffusion (bounding box -5.25 -3.025 5.25 3.025).
set fet_half_width 5.25
set fet_bottom -3.025
set fet_height 6.05
set strip_first -5.10
set strip_pitch 0.51
set gate_bar_bottom 2.795
set gate_bar_top 2.955

# Place one transistor and strap its fingers
# Even strips carry via1 and metal2 and are led up to the via stack, odd
# strips are metal1 only and are led down to a metal1 bus.
proc place_fet {use cx cy gate_side} {
    global fet_half_width fet_bottom fet_height strip_first strip_pitch gate_bar_bottom gate_bar_top
    box [expr {$cx - $fet_half_width}] [expr {$cy + $fet_bottom}] [expr {$cx - $fet_half_width}] [expr {$cy + $fet_bottom}]
    magic::gencell sg13g2::sg13_lv_nmos $use w 5.5 nf 20 l 0.13 conn_gates 1 viagate 0 botc 0 viasrc 0 guard 0
    expect_size $use [expr {2 * $fet_half_width}] $fet_height

    # Lead the even strips up to the top bus
    for {set k 0} {$k <= 20} {incr k 2} {
        set x [expr {$cx + $strip_first + $k * $strip_pitch}]
        rect metal2 [expr {$x - 0.1}] [expr {$cy + 2.5}] [expr {$x + 0.1}] [expr {$cy + 3.35}]
    }

    # Stack the top bus up to TopMetal2
    stack {metal2 via2 via3 via4 via5 via6 metal7} \
        [expr {$cx - $fet_half_width}] [expr {$cy + 3.35}] [expr {$cx + $fet_half_width}] [expr {$cy + 6.35}]
    rect metal6 [expr {$cx - $fet_half_width - 0.5}] [expr {$cy + 2.85}] [expr {$cx + $fet_half_width + 0.5}] [expr {$cy + 6.85}]

    # Lead the odd strips down to the bottom bus
    for {set k 1} {$k < 20} {incr k 2} {
        set x [expr {$cx + $strip_first + $k * $strip_pitch}]
        rect metal1 [expr {$x - 0.13}] [expr {$cy - 3.0}] [expr {$x + 0.13}] [expr {$cy - 2.7}]
    }
    rect metal1 [expr {$cx - $fet_half_width}] [expr {$cy - 3.9}] [expr {$cx + $fet_half_width}] [expr {$cy - 3.0}]

    # Bring the gate bar out to a via1 pad
    if {$gate_side > 0} {
        rect metal1 [expr {$cx + 5.0}] [expr {$cy + $gate_bar_bottom}] [expr {$cx + 6.3}] [expr {$cy + $gate_bar_top}]
        rect via1 [expr {$cx + 5.7}] [expr {$cy + 2.575}] [expr {$cx + 6.3}] [expr {$cy + 3.175}]
    } else {
        rect metal1 [expr {$cx - 6.3}] [expr {$cy + $gate_bar_bottom}] [expr {$cx - 5.0}] [expr {$cy + $gate_bar_top}]
        rect via1 [expr {$cx - 6.3}] [expr {$cy + 2.575}] [expr {$cx - 5.7}] [expr {$cy + 3.175}]
    }
    puts "gain_cell: $use placed at ($cx, $cy)"
}

# Floor plan, in um from the spiral's centre
# The devices sit below the IND marker, with M2 under lead LA and M1 under
# lead LB, so each lead drops straight onto its own via stack.
set row_y [expr {-$marker_half - 12.5}]
set m1_x 11.0
set m2_x -11.0
set r1_x -19.5
set ring_left -22.0
set ring_right 19.0
set ring_bottom [expr {$row_y - 5.6}]
set ring_top [expr {$row_y + 8.0}]
set ring_width 0.4
set c1_left -58.0
set c1_bottom [expr {$row_y - 24.0}]
set c1_size 31.2
set port_y [expr {$row_y - 8.6}]

# Check that both via stacks lie under their leads
foreach {lead_x fet_x} [list $lead_a_x $m2_x $lead_b_x $m1_x] {
    if {abs($lead_x - $fet_x) + 5.25 > $lead_w / 2 + 0.001} {
        puts stderr "gain_cell: a lead $lead_w um wide at x = $lead_x does not cover the via stack at x = $fet_x"
        quit -noprompt
    }
}

# Place the common-source and cascode transistors
place_fet m1 $m1_x $row_y 1
place_fet m2 $m2_x $row_y -1

# Join lead LB to the M1 drain stack
set lead_top [expr {$lead_y + 0.5}]
set stack_bottom [expr {$row_y + 3.35}]
rect metal7 [expr {$lead_b_x - $lead_w / 2}] $stack_bottom [expr {$lead_b_x + $lead_w / 2}] $lead_top

# Join lead LA to the M2 source stack
rect metal7 [expr {$lead_a_x - $lead_w / 2}] $stack_bottom [expr {$lead_a_x + $lead_w / 2}] $lead_top

# Place the cascode gate resistor
box [expr {$r1_x - 0.5}] [expr {$row_y - 2.23}] [expr {$r1_x - 0.5}] [expr {$row_y - 2.23}]
magic::gencell sg13g2::rppd r1 w 1 l 3.6 bar 0 guard 0
expect_size r1 1.0 4.46
puts "gain_cell: r1 placed at ($r1_x, $row_y)"

# Place the cascode gate bypass capacitor
box $c1_left $c1_bottom $c1_left $c1_bottom
magic::gencell sg13g2::cap_cmim c1 w 30 l 30
expect_size c1 $c1_size $c1_size
puts "gain_cell: c1 placed at ([expr {$c1_left + $c1_size / 2}], [expr {$c1_bottom + $c1_size / 2}])"

# Draw the ptap guard ring around M1, M2 and R1
set inset [expr {($ring_width - 0.16) / 2}]
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}] \
        $ring_left [expr {$ring_top - $ring_width}] $ring_right $ring_top \
        $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top \
        [expr {$ring_right - $ring_width}] $ring_bottom $ring_right $ring_top] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# Tie the M1 source bus to the ring
rect metal1 [expr {$m1_x - $fet_half_width}] [expr {$ring_bottom + 0.2}] [expr {$m1_x + $fet_half_width}] [expr {$row_y - 3.0}]

# Route the cascode gate to R1 and out to the C1 stack
set cg_stack_left [expr {$ring_left - 2.8}]
set cg_stack_right [expr {$ring_left - 0.8}]
rect metal2 $cg_stack_left [expr {$row_y + 1.855}] [expr {$m2_x - 5.7}] [expr {$row_y + 3.175}]

# Stack the cascode gate up to TopMetal1 beside C1
# Magic leaves less TopMetal1 around a TopVia1 array than TV1.d asks for,
# so TopMetal1 is widened past the stack.
stack {metal2 via2 via3 via4 via5} $cg_stack_left [expr {$row_y + 1.4}] $cg_stack_right [expr {$row_y + 3.4}]
rect metal6 [expr {$cg_stack_left - 0.5}] [expr {$row_y + 0.9}] [expr {$cg_stack_right + 0.5}] [expr {$row_y + 3.9}]

# Strap the stack to the C1 top plate
set c1_right [expr {$c1_left + $c1_size}]
rect metal6 [expr {$c1_right - 2.5}] [expr {$row_y + 1.4}] $cg_stack_right [expr {$row_y + 3.4}]

# Tie the C1 bottom plate to the ring
rect metal1 $cg_stack_left $ring_bottom [expr {$ring_left + $ring_width}] [expr {$ring_bottom + 2.0}]
stack {via1 via2 via3 via4} $cg_stack_left $ring_bottom $cg_stack_right [expr {$ring_bottom + 2.0}]
rect metal5 [expr {$c1_right - 0.7}] $ring_bottom $cg_stack_right [expr {$ring_bottom + 2.0}]

# Lead R1's lower end out as VCAS
rect metal2 [expr {$r1_x - 0.43}] $port_y [expr {$r1_x + 0.43}] [expr {$row_y - 1.855}]

# Lead the M2 drain bus out as D
rect via1 [expr {$m2_x - 1.0}] [expr {$row_y - 3.9}] [expr {$m2_x + 1.0}] [expr {$row_y - 3.3}]
rect metal2 [expr {$m2_x - 1.0}] $port_y [expr {$m2_x + 1.0}] [expr {$row_y - 3.3}]

# Lead the M1 gate out as G
set g_end [expr {$ring_right + 3.0}]
rect metal2 [expr {$m1_x + 5.7}] [expr {$row_y + 2.575}] $g_end [expr {$row_y + 3.175}]

# Label the ports
port_label G 1 metal2 [expr {$g_end - 0.3}] [expr {$row_y + 2.875}]
port_label D 2 metal2 $m2_x [expr {$port_y + 0.5}]
port_label VCAS 3 metal2 $r1_x [expr {$port_y + 0.5}]
port_label VSS 4 metal1 $m1_x [expr {$ring_bottom + 1.0}]

# Save the views
save_views ../gds/gain_cell_magic.gds
quit -noprompt
