# Shared layout and extraction procedures

# Stop the run with a message
# Each script sets who to its own name before it sources this file.
proc stop_run {message} {
    global who
    puts stderr "$who: $message"
    exit 1
}

# Netlist of the cell, which make names in NETLIST
proc netlist_path {} {
    if {![info exists ::env(NETLIST)] || ![file readable $::env(NETLIST)]} {
        stop_run "NETLIST must name the cell's netlist, as make sets it"
    }
    return $::env(NETLIST)
}

# Save every view of the loaded cell and write its GDS
proc save_views {gds} {
    global who
    select top cell
    puts "$who: bounding box [box values] um"
    set views {}
    foreach cell [cellname list allcells] {
        if {$cell ne "(UNNAMED)"} {
            lappend views $cell
        }
    }
    writeall force {*}$views
    gds write $gds
    puts "$who: wrote $gds"
}

# Extract the loaded cell with wiring capacitance and return its lines
proc extract_lines {spice} {
    select top cell
    extract path .
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o $spice
    set file [open $spice]
    set lines [split [read $file] "\n"]
    close $file
    return $lines
}

# Read a SPICE number with its scale letter
proc spice_number {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> value letter] || ![string is double -strict $value]} {
        stop_run "cannot read the number $text"
    }
    return [expr {$letter eq "" ? $value : $value * $scale($letter)}]
}

# Read a SPICE length in um
proc spice_um {text} {
    return [expr {[spice_number $text] * 1e6}]
}

# Read the devices of one subcircuit of a netlist
# Each device is a dict of its model, its nodes and its parameters as
# written, with the parameter names in lower case.
proc read_devices {path cell} {
    global who
    set file [open $path]
    set text [read $file]
    close $file
    set devices [dict create]
    set inside 0
    foreach line [split $text "\n"] {
        if {[regexp "^\\.subckt $cell " $line]} {
            set inside 1
            continue
        }
        if {[regexp {^\.ends} $line]} {
            set inside 0
        }
        if {!$inside || ![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} {
            continue
        }
        set nodes {}
        set params [dict create]
        foreach word $rest {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        dict set devices $name [dict create model [lindex $nodes end] nodes [lrange $nodes 0 end-1] params $params]
    }
    puts "$who: [dict size $devices] devices read from $path"
    return $devices
}

# Merge the fingers of each transistor into one device with ng
# Magic writes one device per finger, which the kit's model simulates with
# about 30% more gate capacitance than the same fingers given as one device
# with ng, as the schematic and the kit's own LVS deck have them. Magic's
# diffusion areas are left out, because it puts a node's whole area on one
# finger, and the model then works them out from ng as in the schematic.
# Returns the lines that are no transistor and the merged devices, each
# with its body net as the source where it is one.
proc merge_fingers {lines} {
    set groups [dict create]
    set kept {}
    foreach line $lines {
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_\w+) (.*)$} $line -> drain gate source body model sizes]} {
            lappend kept $line
            continue
        }
        foreach name {w l} {
            if {![regexp "\\m$name=(\\S+)" $sizes -> size($name)]} {
                stop_run "no $name in: $line"
            }
        }
        set width [spice_number $size(w)]
        set key [list $model $gate $body $size(l) {*}[lsort [list $drain $source]]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create drain $drain source $source finger $width width 0.0 fingers 0]
        }
        if {abs([dict get $groups $key finger] - $width) > 1e-12} {
            stop_run "fingers of unequal width on gate $gate"
        }
        dict set groups $key width [expr {[dict get $groups $key width] + $width}]
        dict set groups $key fingers [expr {[dict get $groups $key fingers] + 1}]
    }

    set index 0
    set merged {}
    dict for {key group} $groups {
        lassign $key model gate body length
        set drain [dict get $group drain]
        set source [dict get $group source]
        if {$drain eq $body} {
            lassign [list $source $drain] drain source
        }
        incr index
        lappend merged [format "XM%d %s %s %s %s %s w=%gu l=%s ng=%d" $index $drain $gate $source $body $model \
            [expr {[dict get $group width] * 1e6}] $length [dict get $group fingers]]
    }
    return [list $kept $merged]
}

# Write an extracted netlist, with the devices added before its .ends
proc write_extraction {path header lines added} {
    set out [open $path w]
    puts $out $header
    foreach line [lrange $lines 1 end] {
        if {$line eq ".ends"} {
            puts $out [join $added "\n"]
        }
        puts $out $line
    }
    close $out
}

# Round a length in um to the 5 nm grid
proc snap {x} {
    return [expr {round($x / 0.005) * 0.005}]
}

# Paint one rectangle, snapped to the grid
# A via is painted as a 0.2 um square, in which Magic writes one 0.19 um cut,
# and a larger via area as an array of cuts.
proc rect {type x1 y1 x2 y2} {
    box [format %.3f [snap $x1]] [format %.3f [snap $y1]] [format %.3f [snap $x2]] [format %.3f [snap $y2]]
    paint $type
}

# Place a label on a net
proc net_label {name type x y} {
    box [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    label $name c $type
}

# Place a port label
proc port_label {name index type x y} {
    net_label $name $type $x $y
    select area label
    port make $index
    select clear
}

# Remove the views of an earlier run
# Generated cells carry a random suffix, and a stale view of the cell would
# be loaded instead of a fresh cell, so every view the script writes is
# removed first.
proc remove_views {patterns} {
    foreach stale [glob -nocomplain {*}$patterns] {
        file delete $stale
    }
}

# Start a fresh layout of a cell in the working folder
proc start_layout {cell patterns} {
    global who layout_cell
    remove_views $patterns
    puts "$who: building in [pwd]"
    set layout_cell $cell
    load $cell
    units microns
}

# Look up one device of the netlist
proc device {name} {
    global devices
    if {![dict exists $devices $name]} {
        stop_run "device $name is not in [netlist_path]"
    }
    return [dict get $devices $name]
}

# Generate a kit device and move it so that its own origin lies at (ox, oy)
# in the cell. Returns the bounding box of the generated cell in its own
# coordinates.
proc generate {use generator ox oy args} {
    global layout_cell
    box 0 0 0 0
    magic::gencell sg13g2::$generator $use {*}$args
    select cell $use
    set def [instance list celldef]
    select clear
    load $def
    select top cell
    set own [box values]
    load $layout_cell
    select cell $use
    move to [format %.3f [snap [expr {$ox + [lindex $own 0]}]]] [format %.3f [snap [expr {$oy + [lindex $own 1]}]]]
    select clear
    return $own
}

# Draw a ring of taps, each side a strip of diffusion with contacts and Metal1
proc draw_tap_ring {diff cont x1 y1 x2 y2 width {contact 0.3}} {
    set inset [expr {($width - $contact) / 2.0}]
    foreach {left bottom right top} [list \
            $x1 $y1 $x2 [expr {$y1 + $width}] \
            $x1 [expr {$y2 - $width}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $width}] $y2 \
            [expr {$x2 - $width}] $y1 $x2 $y2] {
        rect $diff $left $bottom $right $top
        rect metal1 $left $bottom $right $top
        rect $cont [expr {$left + $inset}] [expr {$bottom + $inset}] [expr {$right - $inset}] [expr {$top - $inset}]
    }
}

# Set the pitches and widths of the rows, channels and trunks, in um
# The trunks stand left of the rows, from x = trunk_left, and the cell's
# ring of p+ taps is ring_width wide.
set track_width 0.3
set track_pitch 0.8
set stub_pitch 0.7
set trunk_width 0.4
set trunk_pitch 1.0
set trunk_left 2.5
set device_gap 2.0
set channel_margin 0.6
set ring_width 1.0

# Start the lists of pins, placed devices and NMOS tap strips
# Each pin is a list: channel, net, lowest x, highest x, y where its stub
# starts, and side ("below" when the pin lies under the channel). Each tap
# strip is a list of its bottom, top and right edges.
set pins {}
set placed_devices {}
set vss_straps {}

# Add a pin to a channel
proc add_pin {channel net x1 x2 y side} {
    global pins
    lappend pins [list $channel $net [snap $x1] [snap $x2] [snap $y] $side]
}

# Read the finger width, length and finger count of a MOS device
# A finger off the 5 nm grid is snapped to it, which LVS accepts while the
# whole width stays within 0.2% of the netlist's.
proc mos_size {name} {
    set params [dict get [device $name] params]
    if {[dict exists $params m] && [dict get $params m] != 1} {
        stop_run "$name has m = [dict get $params m], which this layout does not draw"
    }
    set nf [dict get $params ng]
    set total [spice_um [dict get $params w]]
    set w [snap [expr {$total / $nf}]]
    if {abs($w * $nf - $total) > 0.002 * $total} {
        stop_run "$name has fingers of $total / $nf um, which the 5 nm grid cannot hold within 0.2%"
    }
    return [list $w [spice_um [dict get $params l]] $nf]
}

# Draw one MOS device with its lowest diffusion edge at y = base
# Returns the device's left and right edges (gate pad included), the top
# of its diffusion and its body net.
# The generator gives fingers of width w / ng at a pitch of l + 0.38 um,
# diffusion from -w/2 - 0.095 to w/2 - 0.095 about its origin, and the
# gate contacts 0.14 um to 0.30 um above the diffusion. Its n-well reaches
# 0.62 um past a thick-oxide PMOS and 0.31 um past a thin-oxide one. The
# even strips carry via1 and Metal2 and are led up to a Metal2 bus over
# the gate bar (the drain), the odd strips are led down to a Metal1 bus
# below the diffusion (the source), and the gate bar is led right to a
# via1 pad. With tie_source set, a source on the body net is bridged to the
# tap strip instead of taking a pin.
proc draw_mos {name left base below above {tie_source 0} {finger_pads 0}} {
    global placed_devices who
    set device [device $name]
    lassign [dict get $device nodes] drain gate source body
    set model [dict get $device model]
    lassign [mos_size $name] w l nf
    set pitch [expr {$l + 0.38}]
    switch $model {
        sg13_hv_pmos {
            set well 0.62
            set head 0.62
        }
        sg13_lv_pmos {
            set well 0.31
            set head 0.37
        }
        default {
            set well 0.0
            set head 0.37
        }
    }
    set half [expr {$nf * $pitch / 2.0 + 0.15 + $well}]
    set ox [snap [expr {$left + $half}]]
    set oy [snap [expr {$base + $w / 2.0 + 0.095}]]
    set own [generate [string tolower $name] $model $ox $oy w [format %g $w] l [format %g $l] nf $nf \
        conn_gates 1 viagate 0 botc 0 topc 1 viasrc 0 guard 0]

    # Check the generator's geometry against the one drawn to
    set top [expr {$w / 2.0 - 0.095 + $head}]
    if {abs([lindex $own 2] - $half) > 0.003 || abs([lindex $own 3] - $top) > 0.003} {
        stop_run "$name is drawn as $own, expected a right edge of $half and a top of $top"
    }
    set dtop [expr {$base + $w}]

    # Lead the even strips up to the top bus
    # The generator's Metal1 on a strip of a finger under 1 um is smaller
    # than M1.d allows, so with finger_pads set such strips get a pad
    # reaching below the diffusion.
    set first [expr {$ox - $nf * $pitch / 2.0}]
    for {set k 0} {$k <= $nf} {incr k 2} {
        set x [expr {$first + $k * $pitch}]
        rect metal2 [expr {$x - 0.1}] [expr {$dtop - 0.1}] [expr {$x + 0.1}] [expr {$dtop + 0.9}]
        if {$finger_pads && $w < 1.0} {
            rect metal1 [expr {$x - 0.15}] [expr {$base - 0.1}] [expr {$x + 0.15}] [expr {$dtop - 0.07}]
        }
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

    # Bridge a source on the body net to the tap strip, or make it a pin
    if {$tie_source && $source eq $body} {
        rect metal1 [expr {$reach - 0.15}] [expr {$base - 1.65}] [expr {$ox + $half + 0.85}] [expr {$base - 0.55}]
    } else {
        add_pin $below $source $reach [expr {$ox + $half + 0.7}] [expr {$base - 0.45}] above_via1
    }

    # Lead the gate bar right to a via1 pad
    set pad_x [expr {$last_strip + 0.75}]
    rect metal1 $ox [expr {$dtop + 0.14}] [expr {$pad_x + 0.15}] [expr {$dtop + 0.30}]
    rect metal1 [expr {$pad_x - 0.15}] [expr {$dtop + 0.07}] [expr {$pad_x + 0.15}] [expr {$dtop + 0.37}]
    rect via1 [expr {$pad_x - 0.1}] [expr {$dtop + 0.12}] [expr {$pad_x + 0.1}] [expr {$dtop + 0.32}]
    rect metal2 [expr {$pad_x - 0.15}] [expr {$dtop + 0.07}] [expr {$pad_x + 0.15}] [expr {$dtop + 0.37}]
    add_pin $above $gate $pad_x $pad_x [expr {$dtop + 0.22}] below

    lappend placed_devices $name
    puts "$who: $name $model w=[format %g $w]u x $nf l=[format %g $l]u at x = [format %.2f $ox]"
    return [list [expr {$ox - $half}] [expr {max($ox + $half, $pad_x + 0.15)}] $dtop $body]
}

# Draw one row of MOS islands
# Each island is a list of devices of one model on one body net that share
# one tap strip and, for PMOS, one n-well. The NMOS tap strips are recorded
# in vss_straps and later joined to the cell's ring. tie_sources and
# finger_pads are passed to draw_mos. Returns the row's top and right edges.
proc draw_mos_row {islands left base below above {tie_sources 0} {finger_pads 0}} {
    global device_gap vss_straps who
    set x $left
    set row_top $base
    foreach island $islands {
        set island_left $x
        set bodies {}
        set models {}
        foreach name $island {
            lassign [draw_mos $name $x $base $below $above $tie_sources $finger_pads] device_left device_right dtop body
            set x [expr {$device_right + $device_gap}]
            set row_top [expr {max($row_top, $dtop + 0.9)}]
            if {$body ni $bodies} {
                lappend bodies $body
            }
            set model [dict get [device $name] model]
            if {$model ni $models} {
                lappend models $model
            }
        }
        if {[llength $bodies] != 1 || [llength $models] != 1} {
            stop_run "the island $island holds the bodies $bodies and the models $models"
        }
        set island_right [expr {$x - $device_gap}]

        # Draw the tap strip below the island, tied to the body net
        set tap_bottom [expr {$base - 2.0}]
        set tap_top [expr {$base - 1.6}]
        switch $model {
            sg13_hv_pmos {
                lassign {hvnsubdiff hvnsubdiffcont} diff cont
            }
            sg13_lv_pmos {
                lassign {nsubdiff nsubdiffcont} diff cont
            }
            sg13_hv_nmos {
                lassign {hvpsubdiff hvpsubdiffcont} diff cont
            }
            sg13_lv_nmos {
                lassign {psubdiff psubdiffcont} diff cont
            }
            default {
                stop_run "the island $island is of $model, which this layout does not draw"
            }
        }
        rect $diff $island_left $tap_bottom $island_right $tap_top
        rect $cont [expr {$island_left + 0.12}] [expr {$tap_bottom + 0.12}] [expr {$island_right - 0.12}] [expr {$tap_top - 0.12}]
        rect metal1 $island_left $tap_bottom $island_right $tap_top
        if {[string match *pmos $model]} {
            rect nwell [expr {$island_left - 0.8}] [expr {$tap_bottom - 0.8}] [expr {$island_right + 0.8}] [expr {$row_top + 0.4}]
            add_pin $below $body [expr {$island_left + 0.3}] [expr {$island_right - 0.3}] \
                [expr {($tap_bottom + $tap_top) / 2.0}] above_via1
        } else {
            if {$body ne "VSS"} {
                stop_run "the NMOS island $island has its body on $body, not VSS"
            }
            lappend vss_straps [list $tap_bottom $tap_top $island_right]
        }
        puts "$who: island $island on $body"
        set x [expr {$x + 2.0}]
    }
    return [list $row_top [expr {$x - 2.0 - $device_gap}]]
}

# List the nets that MOS devices bring into the channel above or below them
# The top strips of a device are its drain and the bottom ones its source.
# With tie_sources a source on the body net is bridged to the tap strip and
# takes no track.
proc mos_nets {names side {tie_sources 0}} {
    set nets {}
    foreach name $names {
        set device [device $name]
        lassign [dict get $device nodes] drain gate source body
        if {$side eq "above"} {
            lappend nets $drain $gate
        } else {
            if {!$tie_sources || $source ne $body} {
                lappend nets $source
            }
            if {[string match *pmos [dict get $device model]]} {
                lappend nets $body
            }
        }
    }
    return $nets
}

# Draw one rppd resistor, or a chain of equal segments in series, at
# lower left (left, base)
# The generator puts a via1 and a Metal2 pad on each head. The segments'
# heads are joined bottom and top in turn, and the first segment's top
# head is a pin. The other end is the last segment's top head when the
# chain has an even number of segments. A single segment's lower head is
# led right and up on a Metal2 line ("up"), or down to the cell's ring
# ("ring"). Returns the right edge.
proc draw_rppd {name left base segments above {lower none}} {
    global placed_devices ring_width who
    set device [device $name]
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

    # Make pins of the chain's ends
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
        rect metal2 [expr {$first_x - 0.15}] [expr {$ring_width - 0.6}] [expr {$first_x + 0.15}] [expr {$oy - $head}]
        rect via1 [expr {$first_x - 0.1}] [expr {$ring_width - 0.55}] [expr {$first_x + 0.1}] [expr {$ring_width - 0.35}]
    } else {
        stop_run "$name: cannot lead its lower head out"
    }
    lappend placed_devices $name
    puts "$who: $name rppd w=[format %g $w]u l=[format %g $l]u as $segments x [format %g $part]u at x = [format %.2f $left]"
    return $right
}

# Give the outline of the kit's npn13G2 about its origin, the emitter's centre
# Returns half its width and its bottom and top edges, in um.
proc npn_outline {} {
    return {3.35 -3.33 3.78}
}

# Read the kit's npn13G2 PCell with Nx = 1 into Magic as cell npn13G2
# Magic's own npn13g2 generator writes layers that the kit's DRC deck
# refuses, so KLayout draws the PCell in the working folder and Magic reads
# it read-only, which keeps its layers. The PCell's p+ ring has no contacts
# and ties the device's substrate to the cell's substrate.
proc read_kit_npn13G2 {} {
    global who layout_cell env
    set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
    set script [open npn13G2.py w]
    puts $script "# Written by magic/common.tcl: the kit's npn13G2 PCell with Nx = 1, as a plain cell"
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
    if {![regexp {npn13G2 bbox (\S+) (\S+) (\S+) (\S+)} $output -> x1 y1 x2 y2]} {
        stop_run "KLayout gave no bounding box of the npn13G2: $output"
    }
    puts "$who: $output"
    gds readonly true
    gds read npn13G2.gds
    load $layout_cell

    # Check the PCell against the outline the array is drawn to
    lassign [npn_outline] half_x low_y high_y
    if {abs($x1 + $half_x) > 0.001 || abs($x2 - $half_x) > 0.001 || abs($y1 - $low_y) > 0.001 || abs($y2 - $high_y) > 0.001} {
        stop_run "the npn13G2 is not drawn as -$half_x $low_y $half_x $high_y"
    }
}

# Check one npn13G2 unit of an array
proc check_npn_unit {name} {
    set device [device $name]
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

# List the nets of an npn13G2 array's units, each once
# Each net has a line in every gap of the array, in this order.
proc npn_line_nets {names} {
    set nets {}
    foreach name $names {
        lassign [dict get [device $name] nodes] collector basenet emitter
        foreach net [list $basenet $collector $emitter] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Work out the gaps and pitches of an npn13G2 array
# The lines start 0.6 um right of a column at a pitch of 0.9 um, and
# 1.45 um are kept clear of the next column.
proc npn_spacing {line_nets} {
    lassign [npn_outline] half_x low_y high_y
    set gap_x [expr {0.6 + ([llength $line_nets] - 1) * 0.9 + 0.15 + 1.45}]
    set gap_y 1.0
    return [list $gap_x $gap_y [expr {2 * $half_x + $gap_x}] [expr {$high_y - $low_y + $gap_y}]]
}

# Take the shape of an npn13G2 array nearest to a square
# With odd set, only shapes of odd rows and columns are taken, which have a
# unit at the centre. Returns the rows and columns.
proc npn_array_shape {count line_nets {odd 0}} {
    lassign [npn_spacing $line_nets] gap_x gap_y pitch_x pitch_y
    set best_ratio ""
    for {set columns 1} {$columns <= $count} {incr columns [expr {$odd ? 2 : 1}]} {
        if {$count % $columns != 0 || ($odd && ($count / $columns) % 2 == 0)} {
            continue
        }
        set rows [expr {$count / $columns}]
        set ratio [expr {abs(log(($columns * $pitch_x - $gap_x) / ($rows * $pitch_y - $gap_y)))}]
        if {$best_ratio eq "" || $ratio < $best_ratio - 1e-9} {
            set best_ratio $ratio
            set shape [list $rows $columns]
        }
    }
    if {$best_ratio eq ""} {
        stop_run "$count npn13G2 units fill no array of odd rows and columns"
    }
    return $shape
}

# Check that the centroid of every group of units lies at the array's centre
# The order is a list of {name row column} places, and groups maps a name
# for each group to its units.
proc check_centroids {order groups rows columns} {
    dict for {group names} $groups {
        set sum_x 0.0
        set sum_y 0.0
        foreach place $order {
            lassign $place name row column
            if {$name in $names} {
                set sum_x [expr {$sum_x + $column}]
                set sum_y [expr {$sum_y + $row}]
            }
        }
        set members [llength $names]
        if {abs($sum_x / $members - ($columns - 1) / 2.0) > 1e-9 || abs($sum_y / $members - ($rows - 1) / 2.0) > 1e-9} {
            stop_run "the centroid of group $group is not at the array's centre"
        }
    }
}

# Draw the units of an npn13G2 array at lower left (left, base)
# The order is a list of {name row column} places. In each npn13G2 the
# collector and base pads and the emitter are led right on Metal3 to
# vertical Metal2 lines in the gap beside the column, one line for each
# net of the array at the same place in every gap, which run up into the
# channel above. Returns the right edge of the array's lines and the
# array's top edge.
proc draw_npn_units {order rows columns line_nets left base above} {
    global placed_devices who
    lassign [npn_outline] half_x low_y high_y
    lassign [npn_spacing $line_nets] gap_x gap_y pitch_x pitch_y

    # Place each unit and lead its terminals to the lines right of its column
    set line_low [dict create]
    foreach place $order {
        lassign $place name row column
        lassign [dict get [device $name] nodes] collector basenet emitter substrate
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
        puts "$who: $name npn13G2 at ([format %.2f $ox], [format %.2f $oy]), C $collector B $basenet E $emitter"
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

# Find the top of the pins drawn so far, 0.5 um above the highest one
proc pins_top {base} {
    global pins
    set top $base
    foreach pin $pins {
        set top [expr {max($top, [lindex $pin 4] + 0.5)}]
    }
    return $top
}

# Work out the height of a channel from its nets
proc channel_height {channel} {
    global channel_nets track_pitch track_width channel_margin
    return [expr {2 * $channel_margin + ([llength $channel_nets($channel)] - 1) * $track_pitch + $track_width}]
}

# Place a channel from its bottom edge and return its top edge
proc place_channel {channel bottom} {
    global channel_low channel_high
    set channel_low($channel) [snap $bottom]
    set channel_high($channel) [snap [expr {$channel_low($channel) + [channel_height $channel]}]]
    return $channel_high($channel)
}

# Choose the nets that run on trunks
# A net takes a trunk when it is in more than one of the channels, or when
# it is a port that is not labelled on a bar.
proc find_trunk_nets {channels ports {bar_ports {}}} {
    global channel_nets
    for {set channel 1} {$channel <= $channels} {incr channel} {
        foreach net $channel_nets($channel) {
            set count($net) [expr {[info exists count($net)] ? $count($net) + 1 : 1}]
        }
    }
    set trunk_nets {}
    foreach net [lsort [array names count]] {
        if {$count($net) > 1 || ($net in $ports && $net ni $bar_ports)} {
            lappend trunk_nets $net
        }
    }
    foreach port $ports {
        if {$port ni $trunk_nets && $port ni $bar_ports} {
            stop_run "port $port is on no channel"
        }
    }
    return $trunk_nets
}

# Check that every device of the netlist but the excepted ones is drawn
proc check_all_placed {{except {}}} {
    global devices placed_devices
    foreach name [dict keys $devices] {
        if {$name ni $placed_devices && $name ni $except} {
            stop_run "device $name of the netlist has no place in the layout"
        }
    }
}

# Route the pins of each channel onto its tracks
# Fixed pins take their x first, then each pin with a range takes the free
# x nearest its range's middle, and a stub keeps stub_pitch from every
# other stub of the channel. Sets track_y and track_ends, keyed by channel
# and net.
proc route_channels {channels} {
    global pins channel_nets channel_low channel_margin track_width track_pitch stub_pitch track_y track_ends
    set track_y [dict create]
    set track_ends [dict create]
    for {set channel 1} {$channel <= $channels} {incr channel} {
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

            # Take the free x nearest the middle of the pin's range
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

            # Draw the stub up or down to its track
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
}

# Draw the tracks, and the trunks that join a net's tracks
# The VSS trunk runs down into the cell's ring. Sets trunk_x and trunk_span
# for each trunk net.
proc draw_tracks {} {
    global trunk_nets trunk_left trunk_width trunk_pitch track_ends track_y track_width ring_width trunk_x trunk_span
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
}

# Tie the NMOS tap strips to the left side of the ring on Metal1
# Each strap is as tall as its tap strip, or height um tall up to the
# strip's top where height is given.
proc tie_vss_straps {{height ""}} {
    global vss_straps ring_width
    foreach strap $vss_straps {
        lassign $strap y1 y2 x2
        if {$height ne ""} {
            set y1 [expr {$y2 - $height}]
        }
        rect metal1 [expr {$ring_width - 0.1}] $y1 $x2 $y2
    }
}

# Tie the VSS trunk to the ring through a via stack
proc tie_vss_trunk {} {
    global trunk_x ring_width
    set x $trunk_x(VSS)
    set y [expr {$ring_width / 2.0}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Find the middle of a net's trunk, where its label is placed
proc trunk_middle {net} {
    global trunk_span
    lassign $trunk_span($net) low high
    return [snap [expr {($low + $high) / 2.0}]]
}

# Name the nets that are no port as the schematic does, on their trunk or track
proc label_nets {ports} {
    global trunk_nets trunk_x track_ends track_y
    foreach net $trunk_nets {
        if {$net ni $ports} {
            net_label $net metal4 $trunk_x($net) [trunk_middle $net]
        }
    }
    dict for {key ends} $track_ends {
        lassign $key channel net
        if {$net ni $trunk_nets && $net ni $ports} {
            net_label $net metal3 [lindex $ends 0] [dict get $track_y $key]
        }
    }
}
