# Bias cell layout

drc off
set who bias
source [file join [file dirname [info script]] common.tcl]
start_layout bias {bias.mag sg13_*.mag npn13G2* rppd_*.mag}

# Read the devices of subcircuit bias from the netlist
set devices [read_devices [netlist_path] bias]

# Spread the Q1 units over the array in a common centroid
# Of n Q1 units, unit k of the first half goes to row (k + 0.5) * rows / n
# - 0.5 and to the column at the fraction (k + 0.5) * step / n of the
# width, modulo 1. The second half mirrors the first through the array's
# centre, so the Q1 and Q2 centroids both lie there. The step is the one
# that puts Q1 units in the most rows and columns, and of those the one
# that keeps them farthest apart. Returns the places as {row column} lists
# and the step.
proc spread_units {count rows columns pitch_x pitch_y} {
    set best ""
    set best_covered -1
    set best_distance -1.0
    for {set step 1} {$step <= max(1, $count - 1)} {incr step} {
        set places {}
        for {set k 0} {$k < $count / 2} {incr k} {
            set row [expr {round(($k + 0.5) * $rows / double($count) - 0.5)}]
            set fraction [expr {fmod(($k + 0.5) * $step / double($count), 1.0)}]
            set column [expr {min($columns - 1, max(0, round($fraction * $columns - 0.5)))}]
            lappend places [list $row $column] [list [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]
        }

        # Put an odd unit at the centre
        if {$count % 2 == 1} {
            if {$rows % 2 == 0 || $columns % 2 == 0} {
                return {}
            }
            lappend places [list [expr {($rows - 1) / 2}] [expr {($columns - 1) / 2}]]
        }
        if {[llength [lsort -unique $places]] != $count} {
            continue
        }

        # Score the step by the rows and columns it reaches and by the
        # closest pair of Q1 units
        set covered [expr {[llength [lsort -unique [lmap place $places {lindex $place 0}]]] +
            [llength [lsort -unique [lmap place $places {lindex $place 1}]]]}]
        set distance 1e9
        foreach a $places {
            foreach b $places {
                if {$a ne $b} {
                    set dx [expr {([lindex $a 1] - [lindex $b 1]) * $pitch_x}]
                    set dy [expr {([lindex $a 0] - [lindex $b 0]) * $pitch_y}]
                    set distance [expr {min($distance, hypot($dx, $dy))}]
                }
            }
        }
        if {$covered > $best_covered || ($covered == $best_covered && $distance > $best_distance + 1e-9)} {
            set best_covered $covered
            set best_distance $distance
            set best [list $places $step]
        }
    }
    return $best
}

# Draw the npn13G2 array of Q1_n and Q2_n units at lower left (left, base)
# The array has the shape nearest to a square, and the Q1 units are spread
# over it by spread_units. Returns the right edge of the array's lines and
# the array's top edge.
proc draw_npn_array {left base above} {
    global devices

    # Check each unit and the 1 to 8 ratio
    set q1 [lsort -dictionary [lsearch -all -inline -regexp [dict keys $devices] {^Q1_[0-9]+$}]]
    set q2 [lsort -dictionary [lsearch -all -inline -regexp [dict keys $devices] {^Q2_[0-9]+$}]]
    dict for {name device} $devices {
        set is_unit [expr {$name in $q1 || $name in $q2}]
        set bipolar [expr {[dict get $device model] eq "npn13G2"}]
        if {$bipolar && !$is_unit} {
            stop_run "the npn13G2 $name is no unit Q1_n or Q2_n of the array"
        }
        if {$is_unit && !$bipolar} {
            stop_run "$name is a [dict get $device model], not an npn13G2"
        }
        if {$is_unit} {
            check_npn_unit $name
        }
    }
    if {[llength $q1] == 0 || [llength $q2] != 8 * [llength $q1]} {
        stop_run "the npn13G2 array needs Q1_n and Q2_n units in the ratio 1 to 8, the netlist has [llength $q1] Q1_n and [llength $q2] Q2_n"
    }

    # Read the npn13G2 and take the array's shape
    read_kit_npn13G2
    set line_nets [npn_line_nets [concat $q2 $q1]]
    lassign [npn_spacing $line_nets] gap_x gap_y pitch_x pitch_y
    lassign [npn_array_shape [expr {[llength $q1] + [llength $q2]}] $line_nets] rows columns

    # Spread the Q1 units and fill the other places with the Q2 units
    set spread [spread_units [llength $q1] $rows $columns $pitch_x $pitch_y]
    if {$spread eq ""} {
        stop_run "no common-centroid place of [llength $q1] Q1_n units in $rows rows by $columns columns"
    }
    lassign $spread places step
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set unit($row,$column) 2
        }
    }
    foreach place $places {
        set unit([lindex $place 0],[lindex $place 1]) 1
    }
    set order {}
    set next1 0
    set next2 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {$unit($row,$column) == 1} {
                lappend order [list [lindex $q1 $next1] $row $column]
                incr next1
            } else {
                lappend order [list [lindex $q2 $next2] $row $column]
                incr next2
            }
        }
    }
    check_centroids $order [dict create Q1 $q1 Q2 $q2] $rows $columns

    # Print the pattern, top row first
    puts "bias: npn13G2 array of $rows rows by $columns columns, [llength $q1] Q1 and [llength $q2] Q2 units, lattice step $step, top row first"
    for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend line $unit($row,$column)
        }
        puts "bias:     [join $line { }]"
    }

    return [draw_npn_units $order $rows $columns $line_nets $left $base $above]
}

# Set the rows of MOS devices, bottom to top, each a list of islands
# The rppd resistors stand at the bottom, then the thin-oxide NMOS, the
# thick-oxide NMOS and the small PMOS. The common-centroid npn13G2 array
# stands right of these rows, and the mirror PMOS run along the top above
# both.
set lv_row {{MR1_1 MR1_2 MR2_1 MR2_2 N11 N14 N15}}
set hv_nmos_row {{N1 N2 N4 N5 N6 N7 N8 N16 N17 N13 N12}}
set small_pmos_row {{P6 P14 P7 P8 P12} {P10} {P11} {P13}}
set mirror_row {{P1 P2 P4 P3 P5}}

# Count the nets of each channel before drawing, which sets its height
# Channel 1 lies above the resistor row, channel 2 above the thin-oxide
# NMOS and so on. Channel 4 is above the small PMOS and the npn13G2 array,
# and channel 5 above the mirror PMOS.
set resistor_nets {}
foreach name {R1 RA RB RI} {
    lappend resistor_nets {*}[lrange [dict get [device $name] nodes] 0 1]
}
set array_nets {}
foreach name [lsearch -all -inline -regexp [dict keys $devices] {^Q[12]_[0-9]+$}] {
    lappend array_nets {*}[lrange [dict get $devices $name nodes] 0 2]
}
set channel_nets(1) [lsort -unique [concat $resistor_nets [mos_nets [concat {*}$lv_row] below]]]
set channel_nets(2) [lsort -unique [concat [mos_nets [concat {*}$lv_row] above] [mos_nets [concat {*}$hv_nmos_row] below]]]
set channel_nets(3) [lsort -unique [concat [mos_nets [concat {*}$hv_nmos_row] above] [mos_nets [concat {*}$small_pmos_row] below]]]
set channel_nets(4) [lsort -unique [concat [mos_nets [concat {*}$small_pmos_row] above] $array_nets \
    [mos_nets [concat {*}$mirror_row] below]]]
set channel_nets(5) [lsort -unique [mos_nets [concat {*}$mirror_row] above]]

# Floor plan, in um from the cell's lower left corner
# In a channel each net has one Metal3 track, and each device terminal
# reaches its track by a vertical Metal2 stub and via2. Nets that are in
# more than one channel, and the ports, run on vertical Metal4 trunks left
# of the rows. A p+ tap ring on Metal1 around the cell is VSS.
set ports {VDD VDL HOLD VGB VCAS VLINE VSS}
set trunk_nets [find_trunk_nets 5 $ports]
set rows_left [snap [expr {$trunk_left + [llength $trunk_nets] * $trunk_pitch + 2.0}]]
set ring_top $ring_width

# Draw the resistor row: R1, RA, RB and RI
set base [expr {$ring_top + 3.0}]
set x [draw_rppd R1 $rows_left $base 1 1 ring]
set x [draw_rppd RA [expr {$x + 3.0}] $base 1 1 up]
set x [draw_rppd RB [expr {$x + 3.0}] $base 8 1]
set x [draw_rppd RI [expr {$x + 3.0}] $base 1 1 up]
set row_top [pins_top $base]
set rows_right $x

# Draw the MOS rows with a channel below each, and the npn13G2 array
# Each row is given with the room between it and the channel below it, and
# with the gap between it and the channel above it. The array stands on
# the resistor row's base right of the three short rows and their
# channels, and its lines run up into channel 4, which lies above both the
# array and the small PMOS.
set gap 0.5
set channel 1
foreach {row room next_gap} [list $lv_row 2.6 0.5 $hv_nmos_row 3.0 0.5 $small_pmos_row 3.4 1.2 $mirror_row 3.4 1.2] {
    if {$channel == 4} {
        lassign [draw_npn_array [snap [expr {$rows_right + 3.0}]] [expr {$ring_top + 3.0}] 4] x array_top
        set rows_right [expr {max($rows_right, $x)}]
        set row_top [expr {max($row_top, $array_top)}]
    }
    set base [snap [expr {[place_channel $channel [expr {$row_top + $gap}]] + $room}]]
    lassign [draw_mos_row $row $rows_left $base $channel [expr {$channel + 1}]] row_top x
    set rows_right [expr {max($rows_right, $x)}]
    set gap $next_gap
    incr channel
}
place_channel $channel [expr {$row_top + $gap}]
check_all_placed

# Route the channels and draw the tracks and trunks
route_channels 5
draw_tracks

# Draw the cell's ring of p+ taps and tie VSS to it
set ring_right [snap [expr {$rows_right + 3.0 + $ring_width}]]
set ring_high [snap [expr {$channel_high(5) + 1.0 + $ring_width}]]
draw_tap_ring psubdiff psubdiffcont 0 0 $ring_right $ring_high $ring_width
tie_vss_straps
tie_vss_trunk

# Label the ports on their trunks, and the other nets
set index 0
foreach port $ports {
    incr index
    port_label $port $index metal4 $trunk_x($port) [trunk_middle $port]
}
label_nets $ports

# Save the views
save_views ../../gds/bias_magic.gds
quit -noprompt
