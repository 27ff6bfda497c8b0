# Bias cell layout
#
# The devices are drawn by the kit's generators with the sizes read from
# netlist/bias.spice: the MOS and rppd by its Magic generators, the
# npn13G2 units by its KLayout PCell. On the left they stand in rows, from
# the bottom: the rppd resistors, the thin-oxide NMOS, the thick-oxide
# NMOS and the small PMOS. The common-centroid array of the npn13G2 units
# stands right of these rows, and the mirror PMOS run along the top above
# both. A routing channel lies above each row and above the array. In a
# channel each net has one Metal3 track, each device terminal reaches its
# track by a vertical Metal2 stub and via2, and nets that are in more than
# one channel, and the ports, run on vertical Metal4 trunks at the left
# edge. A p+ tap ring on Metal1 around the cell is VSS.

# Remove the views of an earlier run
# Generated cells carry a random suffix, and a stale bias.mag would be
# loaded instead of a fresh cell, so every view this script writes is removed.
foreach stale [glob -nocomplain bias.mag sg13_*.mag npn13G2* rppd_*.mag] {
    file delete $stale
}
drc off
set who bias
source [file join [file dirname [info script]] common.tcl]
puts "bias: building in [pwd]"
set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
load bias
units microns

# Round a length in um to the 5 nm grid
proc snap {x} {
    return [expr {round($x / 0.005) * 0.005}]
}

# Paint one rectangle
# A via is painted as a 0.2 um square, in which Magic writes one 0.19 um cut.
proc rect {type x1 y1 x2 y2} {
    box [format %.3f [snap $x1]] [format %.3f [snap $y1]] [format %.3f [snap $x2]] [format %.3f [snap $y2]]
    paint $type
}

# Read the devices of subcircuit bias from the netlist
set devices [read_devices [netlist_path] bias]

# Layout constants, in um
set track_width 0.3
set track_pitch 0.8
set stub_pitch 0.7
set trunk_width 0.4
set trunk_pitch 1.0
set device_gap 2.0
set channel_margin 0.6

# Pins of the channels
# Each pin is a list: channel, net, lowest x, highest x, y where its stub
# starts, and side ("below" when the pin lies under the channel).
set pins {}
proc add_pin {channel net x1 x2 y side} {
    global pins
    lappend pins [list $channel $net [snap $x1] [snap $x2] [snap $y] $side]
}

# Generate a device and move it so that its own origin lies at (ox, oy)
# Returns the bounding box of the generated cell in its own coordinates.
proc generate {use generator ox oy args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $use {*}$args
    select cell $use
    set placed [box values]
    set def [instance list celldef]
    select clear
    load $def
    select top cell
    set own [box values]
    load bias
    select cell $use
    move to [format %.3f [snap [expr {$ox + [lindex $own 0]}]]] [format %.3f [snap [expr {$oy + [lindex $own 1]}]]]
    select clear
    return $own
}

# Device names of each placed device, to check that all are drawn
set placed_devices {}

# Draw one MOS device with its lowest diffusion edge at y = base
# Returns the device's left and right edges (gate pad included), the top
# of its diffusion and its body net.
# The generator gives fingers of width w / ng at a pitch of l + 0.38 um,
# diffusion from -w/2 - 0.095 to w/2 - 0.095 about its origin, and the
# gate contacts 0.14 um to 0.30 um above the diffusion. The even strips
# carry via1 and Metal2 and are led up to a Metal2 bus over the gate bar
# (the drain), the odd strips are led down to a Metal1 bus below the
# diffusion (the source), and the gate bar is led right to a via1 pad.
proc draw_mos {name left base below above} {
    global devices placed_devices
    if {![dict exists $devices $name]} {
        stop_run "device $name is not in [netlist_path]"
    }
    set device [dict get $devices $name]
    lassign [dict get $device nodes] drain gate source body
    set model [dict get $device model]
    set params [dict get $device params]
    set nf [dict get $params ng]
    set w [expr {[spice_um [dict get $params w]] / $nf}]
    set l [spice_um [dict get $params l]]
    if {[dict exists $params m] && [dict get $params m] != 1} {
        stop_run "$name has m = [dict get $params m], which this layout does not draw"
    }
    set pitch [expr {$l + 0.38}]
    set pmos [string match *pmos $model]
    set well [expr {$pmos ? 0.62 : 0.0}]
    set half [expr {$nf * $pitch / 2.0 + 0.15 + $well}]
    set ox [snap [expr {$left + $half}]]
    set oy [snap [expr {$base + $w / 2.0 + 0.095}]]
    set own [generate [string tolower $name] $model $ox $oy w [format %g $w] l [format %g $l] nf $nf \
        conn_gates 1 viagate 0 botc 0 topc 1 viasrc 0 guard 0]

    # Check the generator's geometry against the one drawn to
    set top [expr {$w / 2.0 - 0.095 + ($pmos ? 0.62 : 0.37)}]
    if {abs([lindex $own 2] - $half) > 0.003 || abs([lindex $own 3] - $top) > 0.003} {
        stop_run "$name is drawn as $own, expected a right edge of $half and a top of $top"
    }
    set dtop [expr {$base + $w}]

    # Lead the even strips up to the top bus
    set first [expr {$ox - $nf * $pitch / 2.0}]
    set last_even [expr {$first + 2 * ($nf / 2) * $pitch}]
    for {set k 0} {$k <= $nf} {incr k 2} {
        set x [expr {$first + $k * $pitch}]
        rect metal2 [expr {$x - 0.1}] [expr {$dtop - 0.1}] [expr {$x + 0.1}] [expr {$dtop + 0.9}]
    }
    set last_strip [expr {$first + $nf * $pitch}]
    set reach [expr {$ox - $half - 0.7}]
    rect metal2 [expr {$reach - 0.15}] [expr {$dtop + 0.6}] [expr {$last_strip + 0.1}] [expr {$dtop + 0.9}]
    add_pin $above $drain $reach $last_strip [expr {$dtop + 0.75}] below

    # Lead the odd strips down to the bottom bus
    for {set k 1} {$k <= $nf} {incr k 2} {
        set x [expr {$first + $k * $pitch}]
        rect metal1 [expr {$x - 0.13}] [expr {$base - 0.45}] [expr {$x + 0.13}] [expr {$base + 0.2}]
    }
    rect metal1 [expr {$reach - 0.15}] [expr {$base - 0.6}] [expr {$ox + $half + 0.85}] [expr {$base - 0.3}]
    add_pin $below $source $reach [expr {$ox + $half + 0.7}] [expr {$base - 0.45}] above_via1

    # Lead the gate bar right to a via1 pad
    set pad_x [expr {$last_strip + 0.75}]
    rect metal1 $ox [expr {$dtop + 0.14}] [expr {$pad_x + 0.15}] [expr {$dtop + 0.30}]
    rect metal1 [expr {$pad_x - 0.15}] [expr {$dtop + 0.07}] [expr {$pad_x + 0.15}] [expr {$dtop + 0.37}]
    rect via1 [expr {$pad_x - 0.1}] [expr {$dtop + 0.12}] [expr {$pad_x + 0.1}] [expr {$dtop + 0.32}]
    rect metal2 [expr {$pad_x - 0.15}] [expr {$dtop + 0.07}] [expr {$pad_x + 0.15}] [expr {$dtop + 0.37}]
    add_pin $above $gate $pad_x $pad_x [expr {$dtop + 0.22}] below

    lappend placed_devices $name
    puts "bias: $name $model w=[format %g $w]u x $nf l=[format %g $l]u at x = [format %.2f $ox]"
    return [list [expr {$ox - $half}] [expr {max($ox + $half, $pad_x + 0.15)}] $dtop $body]
}

# Draw one row of MOS islands
# Each island is a list of devices that share one tap strip and, for PMOS,
# one n-well; the NMOS tap strips are recorded in vss_straps with their
# right ends and later joined to the cell's ring. Returns the row's top and
# right edges.
proc draw_mos_row {islands left base below above kind} {
    global device_gap
    set x $left
    set row_top $base
    foreach island $islands {
        set island_left $x
        set bodies {}
        foreach name $island {
            lassign [draw_mos $name $x $base $below $above] device_left device_right dtop body
            set x [expr {$device_right + $device_gap}]
            set row_top [expr {max($row_top, $dtop + 0.9)}]
            if {$body ni $bodies} {
                lappend bodies $body
            }
        }
        if {[llength $bodies] != 1} {
            stop_run "the island $island holds the bodies $bodies"
        }
        set island_right [expr {$x - $device_gap}]

        # Draw the tap strip below the island, tied to the body net
        set tap_bottom [expr {$base - 2.0}]
        set tap_top [expr {$base - 1.6}]
        switch $kind {
            pmos {
                set diff hvnsubdiff
                set cont hvnsubdiffcont
            }
            hv_nmos {
                set diff hvpsubdiff
                set cont hvpsubdiffcont
            }
            lv_nmos {
                set diff psubdiff
                set cont psubdiffcont
            }
        }
        rect $diff $island_left $tap_bottom $island_right $tap_top
        rect $cont [expr {$island_left + 0.12}] [expr {$tap_bottom + 0.12}] [expr {$island_right - 0.12}] [expr {$tap_top - 0.12}]
        rect metal1 $island_left $tap_bottom $island_right $tap_top
        if {$kind eq "pmos"} {
            rect nwell [expr {$island_left - 0.8}] [expr {$tap_bottom - 0.8}] [expr {$island_right + 0.8}] [expr {$row_top + 0.4}]
            add_pin $below [lindex $bodies 0] [expr {$island_left + 0.3}] [expr {$island_right - 0.3}] \
                [expr {($tap_bottom + $tap_top) / 2.0}] above_via1
        } else {
            global vss_straps
            lappend vss_straps [list $tap_bottom $tap_top $island_right]
        }
        set x [expr {$x + 2.0}]
    }
    return [list $row_top [expr {$x - 2.0 - $device_gap}]]
}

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
# Magic's own npn13g2 generator writes layers that the kit's DRC deck
# refuses, so the npn13G2 comes from the kit's KLayout PCell and is read
# into Magic read-only, which keeps its layers. The array has the shape
# nearest to a square, and the Q1 units are spread over it by
# spread_units. In each npn13G2 the collector and base pads and the
# emitter are led right on Metal3 to vertical Metal2 lines in the gap
# beside the column, one line for each net of the array at the same place
# in every gap, which run up into the channel above. The PCell's p+ ring
# has no contacts and ties the device's substrate to the cell's substrate.
# Returns the right edge of the array's lines and the array's top edge.
proc draw_npn_array {left base above} {
    global devices placed_devices kit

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
        if {!$is_unit} {
            continue
        }
        if {![dict exists $device params nx] || [dict get $device params nx] != 1} {
            stop_run "$name is not an npn13G2 with Nx = 1, which each unit of the array must be"
        }
        if {[llength [dict get $device nodes]] != 4} {
            stop_run "$name has [llength [dict get $device nodes]] nodes, not collector, base, emitter and substrate"
        }
        if {[lindex [dict get $device nodes] 3] ne "VSS"} {
            stop_run "$name has its substrate on [lindex [dict get $device nodes] 3], not VSS"
        }
    }
    if {[llength $q1] == 0 || [llength $q2] != 8 * [llength $q1]} {
        stop_run "the npn13G2 array needs Q1_n and Q2_n units in the ratio 1 to 8, the netlist has [llength $q1] Q1_n and [llength $q2] Q2_n"
    }

    # Write the npn13G2 with Nx = 1 from the kit's PCell library
    set script [open npn13G2.py w]
    puts $script "# Written by magic/bias.tcl: the kit's npn13G2 PCell with Nx = 1, as a plain cell"
    puts $script "import sys"
    puts $script "sys.path.insert(0, '$kit/libs.tech/klayout/python')"
    puts $script "sys.path.insert(0, '$kit/libs.tech/klayout/python/pycell4klayout-api/source/python')"
    puts $script {import pya
import sg13g2_pycell_lib
layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
if variant is None:
    sys.exit("npn13G2: the kit's PCell library gave no cell")
index = layout.convert_cell_to_static(variant.cell_index())
layout.delete_cell(variant.cell_index())
layout.rename_cell(index, "npn13G2")
box = layout.cell(index).bbox()
print("npn13G2 bbox %.3f %.3f %.3f %.3f" % (box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001))
layout.write("npn13G2.gds")}
    close $script
    if {[catch {exec klayout -b -r npn13G2.py} output]} {
        stop_run "KLayout did not write the npn13G2: $output"
    }
    puts "bias: $output"
    gds readonly true
    gds read npn13G2.gds
    load bias

    # Geometry of the npn13G2 about its origin, the emitter's centre
    set half_x 3.35
    set low_y -3.33
    set high_y 3.78
    if {![regexp {npn13G2 bbox (\S+) (\S+) (\S+) (\S+)} $output -> x1 y1 x2 y2] ||
            abs($x1 + $half_x) > 0.001 || abs($x2 - $half_x) > 0.001 || abs($y1 - $low_y) > 0.001 || abs($y2 - $high_y) > 0.001} {
        stop_run "the npn13G2 is not drawn as -$half_x $low_y $half_x $high_y"
    }

    # Give each net of the array its place in every gap
    # The lines start 0.6 um right of a column at a pitch of 0.9 um, and
    # 1.45 um are kept clear of the next column.
    set line_nets {}
    foreach name [concat $q2 $q1] {
        lassign [dict get $devices $name nodes] collector basenet emitter
        foreach net [list $basenet $collector $emitter] {
            if {$net ni $line_nets} {
                lappend line_nets $net
            }
        }
    }
    set gap_x [expr {0.6 + ([llength $line_nets] - 1) * 0.9 + 0.15 + 1.45}]
    set gap_y 1.0
    set pitch_x [expr {2 * $half_x + $gap_x}]
    set pitch_y [expr {$high_y - $low_y + $gap_y}]

    # Take the shape nearest to a square
    set count [expr {[llength $q1] + [llength $q2]}]
    set best_ratio ""
    for {set columns 1} {$columns <= $count} {incr columns} {
        if {$count % $columns != 0} {
            continue
        }
        set rows [expr {$count / $columns}]
        set ratio [expr {abs(log(($columns * $pitch_x - $gap_x) / ($rows * $pitch_y - $gap_y)))}]
        if {$best_ratio eq "" || $ratio < $best_ratio - 1e-9} {
            set best_ratio $ratio
            set shape [list $rows $columns]
        }
    }
    lassign $shape rows columns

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

    # Check that both centroids lie at the array's centre
    foreach kind {1 2} {
        set sum_x 0.0
        set sum_y 0.0
        set members 0
        foreach place $order {
            lassign $place name row column
            if {$unit($row,$column) == $kind} {
                set sum_x [expr {$sum_x + $column}]
                set sum_y [expr {$sum_y + $row}]
                incr members
            }
        }
        if {abs($sum_x / $members - ($columns - 1) / 2.0) > 1e-9 || abs($sum_y / $members - ($rows - 1) / 2.0) > 1e-9} {
            stop_run "the Q$kind centroid is not at the array's centre"
        }
    }

    # Print the pattern, top row first
    puts "bias: npn13G2 array of $rows rows by $columns columns, [llength $q1] Q1 and [llength $q2] Q2 units, lattice step $step, top row first"
    for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend line $unit($row,$column)
        }
        puts "bias:     [join $line { }]"
    }

    # Place each unit and lead its terminals to the lines right of its column
    set line_low [dict create]
    foreach place $order {
        lassign $place name row column
        lassign [dict get $devices $name nodes] collector basenet emitter substrate
        set ox [snap [expr {$left + $half_x + $column * $pitch_x}]]
        set oy [snap [expr {$base - $low_y + $row * $pitch_y}]]
        box [format %.3f $ox] [format %.3f $oy] [format %.3f $ox] [format %.3f $oy]
        getcell npn13G2 child 0 0 parent [format %.3f $ox] [format %.3f $oy]
        identify [string tolower $name]
        select clear

        foreach {terminal net y} [list C $collector 1.13 B $basenet -1.14 E $emitter 0.0] {
            set slot [lsearch -exact $line_nets $net]
            set line_x [expr {$ox + $half_x + 0.6 + $slot * 0.9}]
            set cy [expr {$oy + $y}]
            set vx [expr {$ox + 0.5}]
            if {$terminal ne "E"} {
                rect via1 [expr {$vx - 0.1}] [expr {$cy - 0.1}] [expr {$vx + 0.1}] [expr {$cy + 0.1}]
                rect metal2 [expr {$vx - 0.32}] [expr {$cy - 0.125}] [expr {$vx + 0.32}] [expr {$cy + 0.125}]
            }
            rect via2 [expr {$vx - 0.1}] [expr {$cy - 0.1}] [expr {$vx + 0.1}] [expr {$cy + 0.1}]
            rect metal3 [expr {$vx - 0.15}] [expr {$cy - 0.15}] [expr {$line_x + 0.15}] [expr {$cy + 0.15}]
            rect via2 [expr {$line_x - 0.1}] [expr {$cy - 0.1}] [expr {$line_x + 0.1}] [expr {$cy + 0.1}]
            set key "$column $net"
            if {![dict exists $line_low $key] || [dict get $line_low $key] > $cy} {
                dict set line_low $key $cy
            }
        }

        lappend placed_devices $name
        puts "bias: $name npn13G2 at ($ox, $oy), C $collector B $basenet E $emitter"
    }

    # Run the lines up to the top of the array, where their stubs start
    set top [expr {$base + $rows * ($high_y - $low_y) + ($rows - 1) * $gap_y}]
    set right [expr {$left + $columns * $pitch_x - $gap_x}]
    dict for {key low} $line_low {
        lassign $key column net
        set line_x [expr {$left + 2 * $half_x + $column * $pitch_x + 0.6 + [lsearch -exact $line_nets $net] * 0.9}]
        rect metal2 [expr {$line_x - 0.15}] [expr {$low - 0.15}] [expr {$line_x + 0.15}] $top
        add_pin $above $net $line_x $line_x [expr {$top - 0.2}] below
        set right [expr {max($right, $line_x + 0.15)}]
    }
    return [list $right $top]
}

# Draw one rppd resistor, or a chain of equal segments in series, at
# lower left (left, base)
# The generator puts a via1 and a Metal2 pad on each head. The first
# segment's top head is a pin; the other end is the last segment's top
# head when the chain has an even number of segments. A single segment's
# lower head is led right and up on a Metal2 line ("up"), or down to the
# cell's ring ("ring"). Returns the right edge.
proc draw_rppd {name left base segments lower above ring_top} {
    global devices placed_devices
    set device [dict get $devices $name]
    if {[dict get $device model] ne "rppd"} {
        stop_run "$name is a [dict get $device model], not an rppd"
    }
    lassign [dict get $device nodes] plus minus substrate
    if {$substrate ne "VSS"} {
        stop_run "$name has its body on $substrate, not VSS"
    }
    set params [dict get $device params]
    set w [spice_um [dict get $params w]]
    set l [spice_um [dict get $params l]]
    if {[dict exists $params b] && [dict get $params b] != 0} {
        stop_run "$name has b = [dict get $params b], which this layout does not draw"
    }
    set part [snap [expr {$l / $segments}]]
    if {abs($part * $segments - $l) > 0.01 * $l} {
        stop_run "$name cannot be drawn as $segments segments of $part um"
    }
    set pitch [expr {$w + 1.5}]
    set head [expr {$part / 2.0 + 0.24}]
    set oy [snap [expr {$base + $part / 2.0 + 0.43}]]
    for {set k 0} {$k < $segments} {incr k} {
        set ox [snap [expr {$left + $w / 2.0 + $k * $pitch}]]
        set use [string tolower $name]
        if {$segments > 1} {
            append use _$k
        }
        set own [generate $use rppd $ox $oy w [format %g $w] l [format %g $part] bar 0 guard 0]
        if {abs([lindex $own 2] - $w / 2.0) > 0.003 || abs([lindex $own 3] - ($part / 2.0 + 0.43)) > 0.003} {
            stop_run "$name is drawn as $own, expected a right edge of [expr {$w / 2.0}] and a top of [expr {$part / 2.0 + 0.43}]"
        }

        # Join this segment's head to the next one's, bottom and top in turn
        if {$k < $segments - 1} {
            set y [expr {$k % 2 == 0 ? $oy - $head : $oy + $head}]
            rect metal2 $ox [expr {$y - 0.18}] [expr {$ox + $pitch}] [expr {$y + 0.18}]
        }
    }
    set first_x [snap [expr {$left + $w / 2.0}]]
    set last_x [snap [expr {$left + $w / 2.0 + ($segments - 1) * $pitch}]]
    add_pin $above $plus $first_x $first_x [expr {$oy + $head}] below
    set right [expr {$last_x + $w / 2.0}]
    if {$segments % 2 == 0} {
        add_pin $above $minus $last_x $last_x [expr {$oy + $head}] below
    } elseif {$segments == 1 && $lower eq "up"} {
        set line_x [expr {$first_x + $w / 2.0 + 0.6}]
        rect metal2 $first_x [expr {$oy - $head - 0.18}] [expr {$line_x + 0.15}] [expr {$oy - $head + 0.18}]
        rect metal2 [expr {$line_x - 0.15}] [expr {$oy - $head - 0.18}] [expr {$line_x + 0.15}] [expr {$oy + $head + 0.43}]
        add_pin $above $minus $line_x $line_x [expr {$oy + $head}] below
        set right [expr {$line_x + 0.15}]
    } elseif {$segments == 1 && $lower eq "ring" && $minus eq "VSS"} {
        rect metal2 [expr {$first_x - 0.15}] [expr {$ring_top - 0.6}] [expr {$first_x + 0.15}] [expr {$oy - $head}]
        rect via1 [expr {$first_x - 0.1}] [expr {$ring_top - 0.55}] [expr {$first_x + 0.1}] [expr {$ring_top - 0.35}]
    } else {
        stop_run "$name: cannot lead its lower head out"
    }
    lappend placed_devices $name
    puts "bias: $name rppd w=[format %g $w]u l=[format %g $l]u as $segments x [format %g $part]u at x = [format %.2f $left]"
    return $right
}

# Rows of MOS devices, bottom to top; each row is a list of islands
# The top strips of a device are its drain and the bottom ones its source.
set lv_row {{MR1_1 MR1_2 MR2_1 MR2_2 N11 N14 N15}}
set hv_nmos_row {{N1 N2 N4 N5 N6 N7 N8 N16 N13 N12}}
set small_pmos_row {{P6 P7 P8 P12} {P10} {P11} {P13}}
set mirror_row {{P1 P2 P4 P3 P5}}

# Count the nets of each channel before drawing, which sets its height
# Channel 1 lies above the resistor row, channel 2 above the thin-oxide
# NMOS and so on; channel 4 is above the small PMOS and the npn13G2 array,
# and channel 5 above the mirror PMOS.
proc mos_nets {row side} {
    global devices
    set nets {}
    foreach island $row {
        foreach name $island {
            if {![dict exists $devices $name]} {
                stop_run "device $name is not in [netlist_path]"
            }
            lassign [dict get $devices $name nodes] drain gate source body
            if {$side eq "above"} {
                lappend nets $drain $gate
            } else {
                lappend nets $source
                if {[string match *pmos [dict get $devices $name model]]} {
                    lappend nets $body
                }
            }
        }
    }
    return $nets
}
set resistor_nets {}
foreach name {R1 RA RB RI} {
    lappend resistor_nets {*}[lrange [dict get $devices $name nodes] 0 1]
}
set array_nets {}
foreach name [lsearch -all -inline -regexp [dict keys $devices] {^Q[12]_[0-9]+$}] {
    lappend array_nets {*}[lrange [dict get $devices $name nodes] 0 2]
}
set channel_nets(1) [lsort -unique [concat $resistor_nets [mos_nets $lv_row below]]]
set channel_nets(2) [lsort -unique [concat [mos_nets $lv_row above] [mos_nets $hv_nmos_row below]]]
set channel_nets(3) [lsort -unique [concat [mos_nets $hv_nmos_row above] [mos_nets $small_pmos_row below]]]
set channel_nets(4) [lsort -unique [concat [mos_nets $small_pmos_row above] $array_nets [mos_nets $mirror_row below]]]
set channel_nets(5) [lsort -unique [mos_nets $mirror_row above]]
proc channel_height {channel} {
    global channel_nets track_pitch track_width channel_margin
    return [expr {2 * $channel_margin + ([llength $channel_nets($channel)] - 1) * $track_pitch + $track_width}]
}

# Floor plan, in um from the cell's lower left corner
# The cell's ring is 1 um wide; the trunks stand left of the rows.
set ports {VDD VDL HOLD VGB VCAS VLINE VSS}
set ring_width 1.0
set trunk_left 2.5
set trunk_nets {}
foreach channel {1 2 3 4 5} {
    foreach net $channel_nets($channel) {
        set count($net) [expr {[info exists count($net)] ? $count($net) + 1 : 1}]
    }
}
foreach net [lsort [array names count]] {
    if {$count($net) > 1 || $net in $ports} {
        lappend trunk_nets $net
    }
}
foreach port $ports {
    if {$port ni $trunk_nets} {
        stop_run "port $port is on no channel"
    }
}
set rows_left [snap [expr {$trunk_left + [llength $trunk_nets] * $trunk_pitch + 2.0}]]
set ring_top $ring_width
set vss_straps {}

# Draw the resistor row: R1, RA, RB and RI
set base [expr {$ring_top + 3.0}]
set x [draw_rppd R1 $rows_left $base 1 ring 1 $ring_top]
set x [draw_rppd RA [expr {$x + 3.0}] $base 1 up 1 $ring_top]
set x [draw_rppd RB [expr {$x + 3.0}] $base 8 none 1 $ring_top]
set x [draw_rppd RI [expr {$x + 3.0}] $base 1 up 1 $ring_top]
set row_top $base
foreach pin $pins {
    set row_top [expr {max($row_top, [lindex $pin 4] + 0.5)}]
}
set rows_right $x

# Draw the MOS rows with a channel below each, and the npn13G2 array
# Each row is given with the gap between it and the channel above it, and
# each channel with the room between it and the row above it. The array
# stands on the resistor row's base right of the three short rows and
# their channels, and its lines run up into channel 4, which lies above
# both the array and the small PMOS.
set gap 0.5
set channel 1
foreach {row kind room next_gap} [list $lv_row lv_nmos 2.6 0.5 $hv_nmos_row hv_nmos 3.0 0.5 \
        $small_pmos_row pmos 3.4 1.2 $mirror_row pmos 3.4 1.2] {
    if {$channel == 4} {
        lassign [draw_npn_array [snap [expr {$rows_right + 3.0}]] [expr {$ring_top + 3.0}] 4] x array_top
        set rows_right [expr {max($rows_right, $x)}]
        set row_top [expr {max($row_top, $array_top)}]
    }
    set channel_low($channel) [snap [expr {$row_top + $gap}]]
    set channel_high($channel) [snap [expr {$channel_low($channel) + [channel_height $channel]}]]
    set base [snap [expr {$channel_high($channel) + $room}]]
    lassign [draw_mos_row $row $rows_left $base $channel [expr {$channel + 1}] $kind] row_top x
    set rows_right [expr {max($rows_right, $x)}]
    set gap $next_gap
    incr channel
}
set channel_low($channel) [snap [expr {$row_top + $gap}]]
set channel_high($channel) [snap [expr {$channel_low($channel) + [channel_height $channel]}]]

# Check that every device of the netlist is drawn
foreach name [dict keys $devices] {
    if {$name ni $placed_devices} {
        stop_run "device $name of the netlist has no place in the layout"
    }
}

# Route each channel
# Fixed pins take their x first, then each pin with a range takes the free
# x nearest its range's middle; a stub keeps stub_pitch from every other
# stub of the channel.
set track_y [dict create]
set track_ends [dict create]
foreach channel {1 2 3 4 5} {
    set mine [lsearch -all -inline -index 0 $pins $channel]
    set k 0
    foreach net $channel_nets($channel) {
        dict set track_y "$channel $net" [snap [expr {$channel_low($channel) + $channel_margin + $track_width / 2.0 + $k * $track_pitch}]]
        incr k
    }
    set used {}
    set order [lsort -real -command {apply {{a b} {
        set wa [expr {[lindex $a 3] - [lindex $a 2]}]
        set wb [expr {[lindex $b 3] - [lindex $b 2]}]
        expr {$wa < $wb ? -1 : $wa > $wb ? 1 : 0}
    }}} $mine]
    foreach pin $order {
        lassign $pin - net x1 x2 y side
        if {![dict exists $track_y "$channel $net"]} {
            stop_run "net $net has a pin in channel $channel but no track there"
        }
        set middle [snap [expr {($x1 + $x2) / 2.0}]]
        set chosen ""
        for {set step 0} {$middle - $step * 0.05 >= $x1 - 1e-6 || $middle + $step * 0.05 <= $x2 + 1e-6} {incr step} {
            foreach x [list [expr {$middle - $step * 0.05}] [expr {$middle + $step * 0.05}]] {
                if {$x < $x1 - 1e-6 || $x > $x2 + 1e-6} {
                    continue
                }
                set free 1
                foreach other $used {
                    if {abs($other - $x) < $stub_pitch - 1e-6} {
                        set free 0
                        break
                    }
                }
                if {$free} {
                    set chosen [snap $x]
                    break
                }
            }
            if {$chosen ne ""} {
                break
            }
        }
        if {$chosen eq ""} {
            stop_run "no free x for the $net stub between $x1 and $x2 in channel $channel (stubs at $used)"
        }
        lappend used $chosen
        set ty [dict get $track_y "$channel $net"]
        set x $chosen
        switch $side {
            below {
                rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$ty + 0.15}]
            }
            above_via1 {
                rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
                rect metal2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            }
        }
        rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        set key "$channel $net"
        if {[dict exists $track_ends $key]} {
            lassign [dict get $track_ends $key] lo hi
            dict set track_ends $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set track_ends $key [list $x $x]
        }
    }
}

# Draw the tracks, and the trunks that join a net's tracks
set k 0
foreach net $trunk_nets {
    set trunk_x($net) [snap [expr {$trunk_left + $trunk_width / 2.0 + $k * $trunk_pitch}]]
    incr k
}
dict for {key ends} $track_ends {
    lassign $key channel net
    lassign $ends lo hi
    set ty [dict get $track_y $key]
    if {[info exists trunk_x($net)]} {
        set lo [expr {min($lo, $trunk_x($net))}]
        rect via3 [expr {$trunk_x($net) - 0.1}] [expr {$ty - 0.1}] [expr {$trunk_x($net) + 0.1}] [expr {$ty + 0.1}]
        lappend trunk_ys($net) $ty
    }
    rect metal3 [expr {$lo - 0.2}] [expr {$ty - $track_width / 2.0}] [expr {$hi + 0.15}] [expr {$ty + $track_width / 2.0}]
}
foreach net $trunk_nets {
    set ys [lsort -real $trunk_ys($net)]
    set low [expr {[lindex $ys 0] - 0.2}]
    set high [expr {[lindex $ys end] + 0.2}]
    if {$net eq "VSS"} {
        set low [expr {$ring_width / 2.0 - 0.2}]
    }
    rect metal4 [expr {$trunk_x($net) - $trunk_width / 2.0}] $low [expr {$trunk_x($net) + $trunk_width / 2.0}] $high
    set trunk_span($net) [list $low $high]
}

# Draw the cell's ring of p+ taps on Metal1, 1 um wide
set ring_right [snap [expr {$rows_right + 3.0 + $ring_width}]]
set ring_high [snap [expr {$channel_high(5) + 1.0 + $ring_width}]]
set cont_inset [expr {($ring_width - 0.3) / 2.0}]
foreach {x1 y1 x2 y2} [list \
        0 0 $ring_right $ring_width \
        0 [expr {$ring_high - $ring_width}] $ring_right $ring_high \
        0 0 $ring_width $ring_high \
        [expr {$ring_right - $ring_width}] 0 $ring_right $ring_high] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + $cont_inset}] [expr {$y1 + $cont_inset}] [expr {$x2 - $cont_inset}] [expr {$y2 - $cont_inset}]
}

# Tie the NMOS tap strips to the left side of the ring on Metal1
foreach strap $vss_straps {
    lassign $strap y1 y2 x2
    rect metal1 [expr {$ring_width - 0.1}] $y1 $x2 $y2
}

# Tie the VSS trunk to the ring through a via stack
set x $trunk_x(VSS)
set y [expr {$ring_width / 2.0}]
rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]

# Label the ports on their trunks
set index 0
foreach port $ports {
    incr index
    lassign $trunk_span($port) low high
    set y [snap [expr {($low + $high) / 2.0}]]
    box [format %.3f $trunk_x($port)] [format %.3f $y] [format %.3f $trunk_x($port)] [format %.3f $y]
    label $port c metal4
    select area label
    port make $index
    select clear
}

# Name the other nets as the schematic does, on their trunk or track
foreach net $trunk_nets {
    if {$net ni $ports} {
        lassign $trunk_span($net) low high
        set y [snap [expr {($low + $high) / 2.0}]]
        box [format %.3f $trunk_x($net)] [format %.3f $y] [format %.3f $trunk_x($net)] [format %.3f $y]
        label $net c metal4
    }
}
dict for {key ends} $track_ends {
    lassign $key channel net
    if {$net ni $trunk_nets} {
        set x [lindex $ends 0]
        set y [dict get $track_y $key]
        box [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
        label $net c metal3
    }
}

# Save the views
save_views ../../gds/bias_magic.gds
quit -noprompt
