# Enable driver layout

drc off
set who enable_driver
source [file join [file dirname [info script]] common.tcl]
start_layout enable_driver {enable_driver.mag sg13_*.mag npn13G2* rppd_*.mag cap_cmim_*.mag}

# Read the devices of subcircuit enable_driver from the netlist
set devices [read_devices [netlist_path] enable_driver]

# Sort the devices of a row into islands
# Each island holds the devices of one model on one body net, in the row's
# order, and shares one tap strip and, for PMOS, one n-well on that net, so
# devices whose wells lie on different nets stand in wells of their own.
# The NMOS islands come first, because their tap strips are joined to the
# left side of the cell's ring on Metal1 and must cross no PMOS tap.
proc row_islands {row} {
    set islands [dict create]
    foreach name $row {
        set device [device $name]
        set model [dict get $device model]
        set key [list [string match *pmos $model] $model [lindex [dict get $device nodes] 3]]
        dict lappend islands $key $name
    }
    set sorted {}
    foreach key [lsort -index 0 -integer [dict keys $islands]] {
        lappend sorted [dict get $islands $key]
    }
    return $sorted
}

# Draw the npn13G2 array of the keeper at lower left (left, base)
# Of the groups of units that share their nets, exactly one holds a single
# unit, which stands at the centre of an array of odd rows and columns, and
# every group's centroid must lie there. Returns the right edge of the
# array's lines and the array's top edge.
proc draw_npn_array {left base above} {
    global devices

    # Check each unit and group the units by their nets
    set groups [dict create]
    dict for {name device} $devices {
        if {[dict get $device model] ne "npn13G2"} {
            continue
        }
        check_npn_unit $name
        dict lappend groups [lrange [dict get $device nodes] 0 2] $name
    }
    set centre {}
    set others {}
    dict for {nets names} $groups {
        if {[llength $names] == 1} {
            lappend centre {*}$names
        } else {
            lappend others {*}[lsort -dictionary $names]
        }
    }
    if {[llength $centre] != 1} {
        stop_run "the npn13G2 array needs exactly one unit with nets of its own for its centre, the netlist has [llength $centre]"
    }

    # Read the npn13G2 and take the array's shape
    read_kit_npn13G2
    set line_nets [npn_line_nets [concat $others $centre]]
    lassign [npn_array_shape [expr {1 + [llength $others]}] $line_nets 1] rows columns

    # Put the single unit at the centre and the others round it in order
    set order {}
    set next 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {$row == ($rows - 1) / 2 && $column == ($columns - 1) / 2} {
                lappend order [list [lindex $centre 0] $row $column]
            } else {
                lappend order [list [lindex $others $next] $row $column]
                incr next
            }
        }
    }
    check_centroids $order $groups $rows $columns
    puts "enable_driver: npn13G2 array of $rows rows by $columns columns, [lindex $centre 0] at the centre"

    return [draw_npn_units $order $rows $columns $line_nets $left $base $above]
}

# Draw the cap_cmim at lower left (left, base), with its top plate's via
# stack left of it
# The top plate is reached on TopMetal1 from a stack down to Metal2, whose
# top end is a pin of the channel above, and the Metal5 bottom plate is led
# down to a stack on the cell's ring, so the bottom plate must be VSS.
# Magic leaves less TopMetal1 around a TopVia1 array than TV1.d asks for,
# so TopMetal1 is widened past the stack. Returns the right edge and top.
proc draw_cap {name left base above} {
    global placed_devices ring_width
    set device [device $name]
    if {[dict get $device model] ne "cap_cmim"} {
        stop_run "$name is a [dict get $device model], not a cap_cmim"
    }
    lassign [dict get $device nodes] plate bottom
    if {$bottom ne "VSS"} {
        stop_run "$name has its bottom plate on $bottom, which this layout ties to the ring as VSS"
    }
    set params [dict get $device params]
    if {[dict exists $params m] && [dict get $params m] != 1} {
        stop_run "$name has m = [dict get $params m], which this layout does not draw"
    }
    set w [snap [spice_um [dict get $params w]]]
    set l [snap [spice_um [dict get $params l]]]
    set width [expr {$w + 1.2}]
    set height [expr {$l + 1.2}]
    set stack_left [expr {$left + 0.5}]
    set stack_right [expr {$stack_left + 2.0}]
    set cap_left [expr {$stack_right + 3.0}]
    set top [expr {$base + $height}]
    set own [generate [string tolower $name] cap_cmim [expr {$cap_left + $width / 2.0}] [expr {$base + $height / 2.0}] \
        w [format %g $w] l [format %g $l]]
    if {abs([lindex $own 2] - [lindex $own 0] - $width) > 0.003 || abs([lindex $own 3] - [lindex $own 1] - $height) > 0.003} {
        stop_run "$name is drawn as $own, expected $width x $height um"
    }

    # Stack the top plate down to Metal2 beside the capacitor
    set stack_low [expr {$top - 2.5}]
    foreach type {metal2 via2 via3 via4 via5} {
        rect $type $stack_left $stack_low $stack_right [expr {$top - 0.5}]
    }
    rect metal6 [expr {$stack_left - 0.5}] [expr {$stack_low - 0.5}] [expr {$cap_left + 2.5}] $top
    add_pin $above $plate [expr {($stack_left + $stack_right) / 2.0}] [expr {($stack_left + $stack_right) / 2.0}] \
        [expr {$top - 1.0}] below

    # Lead the bottom plate down to the ring
    set tie_left [expr {$cap_left + 1.0}]
    set tie_right [expr {$cap_left + $width - 1.0}]
    foreach type {via1 via2 via3 via4} {
        rect $type $tie_left 0.1 $tie_right [expr {$ring_width - 0.1}]
    }
    rect metal5 $tie_left 0.1 $tie_right [expr {$base + 1.0}]

    lappend placed_devices $name
    puts "enable_driver: $name cap_cmim [format %g $w] x [format %g $l] um at x = [format %.2f $cap_left]"
    return [list [expr {$cap_left + $width}] $top]
}

# Rows of MOS devices, bottom to top
# The top strips of a device are its drain and the bottom ones its source.
# The first row holds every NMOS and the thin-oxide MI1 in a well of its
# own on VDD. Its devices with a source off VSS come first, so that their
# source stubs stand above the resistors and clear of the npn13G2 lines.
set rows {
    {MI2 MK9 MK12 MK13 MK10 MK16 ML1 ML2 MB1N MB2N MB3N MB4N MH1N MH2N MH3N MK5 MK6 MK15 MK7 MI1}
    {ML3 ML4 MB1P MB2P MB3P MB4P MH1P MH2P MH3P MK14 MK17}
    {MK1 MK2 MK4 MK11 MK8 MK3}
}

# Set the segments of each resistor
# RKA and RKB are cut into segments of nearly one length (about 26.7 um),
# because the heads then add the same share to both arms of the divider.
set resistors {RK 10 RKA 8 RKB 10}

# Find the header, the PMOS devices of the switched supply
set header [lsort -dictionary [lsearch -all -inline -regexp [dict keys $devices] {^MP[0-9]+$}]]
if {[llength $header] == 0} {
    stop_run "the netlist has no header devices MP1, MP2, ..."
}
set header_device [device [lindex $header 0]]
foreach name $header {
    set device [device $name]
    if {[dict get $device model] ne [dict get $header_device model] || [dict get $device nodes] ne [dict get $header_device nodes] ||
            [mos_size $name] ne [mos_size [lindex $header 0]]} {
        stop_run "$name differs from [lindex $header 0], and the header draws every device alike"
    }
}
lassign [dict get $header_device nodes] switched header_gate supply well
if {[dict get $header_device model] ne "sg13_hv_pmos" || $well ne $supply} {
    stop_run "the header is [dict get $header_device model] with its well on $well, the layout draws sg13_hv_pmos on its source"
}

# Count the nets of each channel before drawing, which sets its height
# Channel 1 lies above the resistors, the npn13G2 array and the capacitor,
# channel 2 above the first MOS row and so on up to the last channel above
# the keeper PMOS. A source on the body net is bridged to its tap strip and
# takes no track.
set bottom_nets {}
foreach {name segments} $resistors {
    lappend bottom_nets {*}[lrange [dict get [device $name] nodes] 0 1]
}
dict for {name device} $devices {
    switch [dict get $device model] {
        npn13G2 {
            lappend bottom_nets {*}[lrange [dict get $device nodes] 0 2]
        }
        cap_cmim {
            lappend bottom_nets [lindex [dict get $device nodes] 0]
            set capacitor $name
        }
    }
}
if {![info exists capacitor]} {
    stop_run "the netlist has no cap_cmim"
}
set channels [expr {[llength $rows] + 1}]
set channel_nets(1) [lsort -unique [concat $bottom_nets [mos_nets [lindex $rows 0] below 1]]]
for {set k 1} {$k < $channels} {incr k} {
    set channel_nets([expr {$k + 1}]) [lsort -unique [concat [mos_nets [lindex $rows [expr {$k - 1}]] above 1] \
        [mos_nets [lindex $rows $k] below 1]]]
}

# Floor plan, in um from the cell's lower left corner
# The trunks stand left of the rows and the header right of them. The
# header's supply and switched nets are labelled on its bars, and every
# other port on its trunk.
set ports {EN VDD VDDL VDL HOLD VGB VCAS VSS}
set bar_ports [list $supply $switched]
set trunk_nets [find_trunk_nets $channels $ports $bar_ports]
set rows_left [snap [expr {$trunk_left + [llength $trunk_nets] * $trunk_pitch + 2.0}]]
set ring_top $ring_width

# Draw the bottom row: the resistors, the npn13G2 array and the capacitor
set base [expr {$ring_top + 3.0}]
set x [expr {$rows_left - 3.0}]
foreach {name segments} $resistors {
    set x [draw_rppd $name [expr {$x + 3.0}] $base $segments 1]
}
set row_top [pins_top $base]
lassign [draw_npn_array [snap [expr {$x + 3.0}]] $base 1] x array_top
lassign [draw_cap $capacitor [snap [expr {$x + 2.0}]] $base 1] rows_right cap_top
set row_top [expr {max($row_top, $array_top, $cap_top)}]

# Draw the MOS rows with a channel below each
# A row's diffusion stands 3.4 um above its channel, which leaves room for
# its buses, tap strip and well, and its well ends 0.8 um below the next
# channel. Each row bridges its sources on the body net to the tap strip
# and pads the strips of fingers under 1 um.
set gap 0.5
set channel 1
foreach row $rows {
    set base [snap [expr {[place_channel $channel [expr {$row_top + $gap}]] + 3.4}]]
    lassign [draw_mos_row [row_islands $row] $rows_left $base $channel [expr {$channel + 1}] 1 1] row_top x
    set rows_right [expr {max($rows_right, $x)}]
    set gap 1.2
    incr channel
}
set logic_top [expr {[place_channel $channel [expr {$row_top + $gap}]] + 1.0}]

# Header geometry
# The devices stand in two columns of mirrored rows, each row between two
# Metal2 buses: the buses alternate between the supply (source strips)
# and the switched net (drain strips), so every bus but the outer ones
# serves the rows on both sides and each gate bar lies along its row's
# drain bus. Odd rows are drawn upside down. Vertical straps on Metal3 and
# Metal4 alternate between the two nets across the block, with via2 arrays
# where they cross a bus of their own net: the supply straps rise from a
# bar along the bottom and the switched ones hang from a bar along the
# top. Both bars reach the cell's edge. A Metal1 spine left of the devices
# joins the gate bars. An n-tap ring on the supply and an n-well hold the
# block, and a p+ ring on VSS stands round the well. The block is centred
# in the cell's height, which keeps both bars under the 30 um that Metal3
# to Metal5 may be wide without slits.
lassign [mos_size [lindex $header 0]] header_w header_l header_nf
set header_pitch [expr {$header_l + 0.38}]
set diff_half [expr {$header_nf * $header_pitch / 2.0 + 0.15}]
set header_columns 2
set header_rows [expr {([llength $header] + $header_columns - 1) / $header_columns}]
set tie_width 0.8
set column_gap [expr {$tie_width + 1.6}]
set bus_width 2.0
set strip_clear 0.4
set strap_width 2.6
set strap_gap 1.0
set row_pitch [expr {$header_w + 2 * $strip_clear + $bus_width}]
set guard_left [snap [expr {$rows_right + 4.0}]]
set tap_left [expr {$guard_left + $ring_width + 2.3}]
set spine_left [expr {$tap_left + $ring_width + 0.6}]
set spine_right [expr {$spine_left + 1.0}]
set devices_left [snap [expr {$spine_right + 1.0}]]
set devices_right [expr {$devices_left + $header_columns * 2 * $diff_half + ($header_columns - 1) * $column_gap}]
set tap_right [expr {$devices_right + 0.8 + $ring_width}]
set guard_right [expr {$tap_right + 2.3 + $ring_width}]
set ring_right [snap [expr {$guard_right + 1.0 + $ring_width}]]
set header_height [expr {2 * ($ring_width + 2.3) + 2 * ($ring_width + 0.6) + $header_rows * $row_pitch + $bus_width}]
set ring_high [snap [expr {max($logic_top, $ring_top + 2.0 + $header_height) + $ring_width}]]
set guard_bottom [snap [expr {($ring_high - $header_height) / 2.0}]]
set tap_bottom [expr {$guard_bottom + $ring_width + 2.3}]
set bus_bottom [expr {$tap_bottom + $ring_width + 0.6}]
set bus_top [expr {$bus_bottom + $header_rows * $row_pitch + $bus_width}]
set tap_top [expr {$bus_top + 0.6 + $ring_width}]
set guard_top [expr {$tap_top + 2.3 + $ring_width}]
set bar_low [expr {$bus_bottom + $bus_width}]
set bar_high [expr {$bus_top + 0.6}]
foreach {name height} [list bottom $bar_low top [expr {$ring_high - $bar_high}]] {
    if {$height > 29.5} {
        stop_run "the header's $name bar is [format %.2f $height] um tall, over the 30 um that Metal3 to Metal5 may be wide without slits"
    }
}

# Route the channels
check_all_placed $header
route_channels $channels

# Run the header's gate and supply tracks right into the header
# A gate track ends on the spine through via2 and via1, and a supply track
# on the first strap, which is the supply's. Neither may reach the bars.
set spine_x [expr {($spine_left + $spine_right) / 2.0}]
set first_strap_x [expr {$devices_left + 1.0}]
set supply_high [expr {$bus_bottom + 2 * ($header_rows / 2) * $row_pitch + $bus_width}]
set header_tracks {}
dict for {key ends} $track_ends {
    lassign $key channel net
    lassign $ends lo hi
    set ty [dict get $track_y $key]
    if {$net ni [list $header_gate $supply]} {
        continue
    }
    set reach [expr {$net eq $supply ? $supply_high - 0.3 : $bus_top - 0.6}]
    if {$ty < $bus_bottom + $bus_width + 0.6 || $ty > $reach} {
        puts "enable_driver: the $net track of channel $channel at y = [format %.2f $ty] passes the header's bars and stops short of it"
        continue
    }
    if {$net eq $header_gate} {
        dict set track_ends $key [list $lo $spine_x]
        rect via2 [expr {$spine_x - 0.1}] [expr {$ty - 0.1}] [expr {$spine_x + 0.1}] [expr {$ty + 0.1}]
        rect metal2 [expr {$spine_x - 0.25}] [expr {$ty - 0.25}] [expr {$spine_x + 0.25}] [expr {$ty + 0.25}]
        rect via1 [expr {$spine_x - 0.1}] [expr {$ty - 0.1}] [expr {$spine_x + 0.1}] [expr {$ty + 0.1}]
    } else {
        dict set track_ends $key [list $lo $first_strap_x]
    }
    lappend header_tracks $net
    puts "enable_driver: the $net track of channel $channel at y = [format %.2f $ty] runs into the header"
}
foreach net [list $header_gate $supply] {
    if {$net ni $header_tracks} {
        stop_run "no track of $net reaches the header between its bars"
    }
}

# Draw the tracks, and the trunks that join a net's tracks
draw_tracks

# Place the header devices
set strip_first [expr {-$header_nf * $header_pitch / 2.0}]
set gate_bars {}
set index 0
foreach name $header {
    set row [expr {$index / $header_columns}]
    set column [expr {$index % $header_columns}]
    set cx [snap [expr {$devices_left + $diff_half + $column * (2 * $diff_half + $column_gap)}]]
    set dbot [expr {$bus_bottom + $row * $row_pitch + $bus_width + $strip_clear}]
    set dtop [expr {$dbot + $header_w}]
    set own [generate [string tolower $name] sg13_hv_pmos $cx [expr {$dbot + $header_w / 2.0 + 0.095}] \
        w [format %g $header_w] l [format %g $header_l] nf $header_nf \
        conn_gates 1 viagate 0 botc 0 topc 1 viasrc 100 viadrn 100 guard 0]
    if {abs([lindex $own 3] - ($header_w / 2.0 - 0.095 + 0.62)) > 0.003 || abs([lindex $own 1] + $header_w / 2.0 + 0.095 + 0.62) > 0.003} {
        stop_run "$name is drawn as $own, which is not symmetric about its diffusion"
    }
    set flipped [expr {$row % 2 == 1}]
    if {$flipped} {
        select cell [string tolower $name]
        upsidedown
        select clear
    }

    # Lead the drain strips to the bus on the gate side and the source
    # strips to the other
    for {set k 0} {$k <= $header_nf} {incr k} {
        set x [expr {$cx + $strip_first + $k * $header_pitch}]
        set up [expr {($k % 2 == 0) != $flipped}]
        if {$up} {
            rect metal2 [expr {$x - 0.1}] [expr {$dtop - 0.1}] [expr {$x + 0.1}] [expr {$dtop + $strip_clear + 0.1}]
        } else {
            rect metal2 [expr {$x - 0.1}] [expr {$dbot - $strip_clear - 0.1}] [expr {$x + 0.1}] [expr {$dbot + 0.1}]
        }
    }

    # Run the gate bar left to the spine
    if {$flipped} {
        set gate_bar [list [expr {$dbot - 0.30}] [expr {$dbot - 0.14}]]
    } else {
        set gate_bar [list [expr {$dtop + 0.14}] [expr {$dtop + 0.30}]]
    }
    rect metal1 $spine_left [lindex $gate_bar 0] [expr {$cx + $strip_first + 0.1}] [lindex $gate_bar 1]
    if {$gate_bar ni $gate_bars} {
        lappend gate_bars $gate_bar
    }
    lappend placed_devices $name
    puts "enable_driver: $name sg13_hv_pmos w=[format %g $header_w]u x $header_nf l=[format %g $header_l]u in row $row, column $column[expr {$flipped ? ", upside down" : ""}]"
    incr index
}
rect metal1 $spine_left $bus_bottom $spine_right $bus_top

# Draw the header's buses and straps
# Every via array keeps clear of the others, because Magic cuts an array
# that runs into another one (a strap's via3 into a bar's stacked via3 and
# via4) into Via3 shapes of the wrong size.
set bus_nets {}
for {set j 0} {$j <= $header_rows} {incr j} {
    set net [expr {$j % 2 == 0 ? $supply : $switched}]
    set y1 [expr {$bus_bottom + $j * $row_pitch}]
    rect metal2 [expr {$devices_left + 0.05}] $y1 [expr {$devices_right - 0.05}] [expr {$y1 + $bus_width}]
    lappend bus_nets [list $net $y1]
}
set strap_count [expr {int(($devices_right - $devices_left - 0.4 + $strap_gap) / ($strap_width + $strap_gap))}]
set straps [dict create $supply 0 $switched 0]
for {set s 0} {$s < $strap_count} {incr s} {
    set net [expr {$s % 2 == 0 ? $supply : $switched}]
    set x1 [expr {$devices_left + 0.2 + $s * ($strap_width + $strap_gap)}]
    set x2 [expr {$x1 + $strap_width}]
    set low ""
    set high ""
    foreach bus $bus_nets {
        lassign $bus bus_net y1
        if {$bus_net ne $net} {
            continue
        }
        rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y1 + $bus_width - 0.1}]
        set low [expr {$low eq "" ? $y1 : min($low, $y1)}]
        set high [expr {$high eq "" ? $y1 + $bus_width : max($high, $y1 + $bus_width)}]
    }
    if {$net eq $supply} {
        set low [expr {$bar_low - 1.0}]
    } else {
        set high [expr {$bar_high + 1.0}]
    }
    rect metal3 $x1 $low $x2 $high
    rect metal4 $x1 $low $x2 $high
    for {set j 0} {$j < $header_rows} {incr j} {
        set gap_low [expr {$bus_bottom + $j * $row_pitch + $bus_width + 0.4}]
        set gap_high [expr {$bus_bottom + ($j + 1) * $row_pitch - 0.4}]
        if {$gap_low > $low && $gap_high < $high} {
            rect via3 [expr {$x1 + 0.1}] $gap_low [expr {$x2 - 0.1}] $gap_high
        }
    }
    dict incr straps $net
}
puts "enable_driver: header straps [dict get $straps $supply] on $supply and [dict get $straps $switched] on $switched, $strap_width um wide"

# Draw the bars from the header to the cell's edges
# Each bar is Metal3, Metal4 and Metal5 with via arrays between them, so the
# header's whole current has three layers across the full width. The
# bottom bar's arrays stop short of the n-tap ring's tie below the first bus.
set bar_left [expr {$devices_left + 0.05}]
set bar_right [expr {$devices_right - 0.05}]
foreach {net low high via_low via_high} [list $supply 0 $bar_low 0.1 [expr {$tap_bottom - 0.4}] \
        $switched $bar_high $ring_high [expr {$bar_high + 0.1}] [expr {$ring_high - 0.1}]] {
    foreach type {metal3 metal4 metal5} {
        rect $type $bar_left $low $bar_right $high
    }
    foreach type {via3 via4} {
        rect $type [expr {$bar_left + 0.1}] $via_low [expr {$bar_right - 0.1}] $via_high
    }
    set bar_span($net) [list $low $high]
}
puts "enable_driver: header bars [format %.2f $bar_low] um and [format %.2f [expr {$ring_high - $bar_high}]] um tall"

# Draw the header's n-tap ring and n-well, and tie the ring to the bottom bar
draw_tap_ring hvnsubdiff hvnsubdiffcont $tap_left $tap_bottom $tap_right $tap_top $ring_width
rect nwell [expr {$tap_left - 0.8}] [expr {$tap_bottom - 0.8}] [expr {$tap_right + 0.8}] [expr {$tap_top + 0.8}]
foreach type {via1 via2} {
    rect $type [expr {$bar_left + 0.1}] [expr {$tap_bottom + 0.1}] [expr {$bar_right - 0.1}] [expr {$tap_bottom + $ring_width - 0.1}]
}

# Draw the n-tap strip between the columns
# LU.a wants an n-tie within 20 um of every p+ diffusion in the well, which
# the ring alone is not. The gate bars cross the strip, so its Metal1 and
# contacts stop short of each of them, and each piece that lies under a
# supply bus is tied to it through via1.
set tie_left [expr {$devices_left + 2 * $diff_half + 0.8}]
set tie_right [expr {$tie_left + $tie_width}]
rect hvnsubdiff $tie_left $bus_bottom $tie_right $bus_top
set breaks [lsort -real -index 0 $gate_bars]
set piece_low $bus_bottom
foreach piece [concat $breaks [list [list [expr {$bus_top + 0.3}] $bus_top]]] {
    lassign $piece gate_low gate_high
    set piece_high [expr {$gate_low - 0.3}]
    if {$piece_high - $piece_low >= 0.6} {
        rect metal1 $tie_left $piece_low $tie_right $piece_high
        rect hvnsubdiffcont [expr {$tie_left + 0.25}] [expr {$piece_low + 0.15}] [expr {$tie_right - 0.25}] [expr {$piece_high - 0.15}]
        foreach bus $bus_nets {
            lassign $bus bus_net y1
            if {$bus_net eq $supply && $y1 >= $piece_low && $y1 + $bus_width <= $piece_high} {
                rect via1 [expr {$tie_left + 0.1}] [expr {$y1 + 0.1}] [expr {$tie_right - 0.1}] [expr {$y1 + $bus_width - 0.1}]
            }
        }
    }
    set piece_low [expr {$gate_high + 0.3}]
}

# Draw the header's p+ guard ring and tie it to the cell's ring
draw_tap_ring psubdiff psubdiffcont $guard_left $guard_bottom $guard_right $guard_top $ring_width
rect metal1 [expr {$guard_right - $ring_width}] $guard_bottom [expr {$ring_right - $ring_width}] $guard_top
set header_width [expr {[llength $header] * $header_w * $header_nf}]
puts "enable_driver: header of [llength $header] devices, [format %g $header_width] um wide in all, in $header_rows rows, [format %.2f [expr {$guard_right - $guard_left}]] um by [format %.2f [expr {$guard_top - $guard_bottom}]] um"

# Draw the cell's ring of p+ taps on Metal1
draw_tap_ring psubdiff psubdiffcont 0 0 $ring_right $ring_high $ring_width

# Tie the NMOS tap strips and the VSS trunk to the ring
# Each strap is 1 um wide, reaching below its tap strip, because it carries
# the buffer's pull-down current of the header gate.
tie_vss_straps 1.0
tie_vss_trunk

# Label the ports, on their trunks or the header's bars
set index 0
foreach port $ports {
    incr index
    if {$port in $bar_ports} {
        lassign $bar_span($port) low high
        port_label $port $index metal5 [snap [expr {($bar_left + $bar_right) / 2.0}]] [snap [expr {($low + $high) / 2.0}]]
    } else {
        port_label $port $index metal4 $trunk_x($port) [trunk_middle $port]
    }
}

# Name the other nets as the schematic does, on their trunk or track
label_nets $ports
puts "enable_driver: cell [format %.2f $ring_right] um by [format %.2f $ring_high] um ([format %.0f [expr {$ring_right * $ring_high}]] um2)"

# Save the views
save_views ../../gds/enable_driver_magic.gds
quit -noprompt
