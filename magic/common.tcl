# Procedures shared by the layout and extraction scripts of the cells
# Each script sets `who` to its own name for its messages before it sources
# this file.

# Stop the run with a message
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

# Generate a kit device and move it so that its own origin lies at (ox, oy)
# in the cell. Returns the bounding box of the generated cell in its own
# coordinates.
proc place_generated {cell use generator ox oy args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $use {*}$args
    select cell $use
    set def [instance list celldef]
    select clear
    load $def
    select top cell
    set own [box values]
    load $cell
    select cell $use
    move to [format %.3f [snap [expr {$ox + [lindex $own 0]}]]] [format %.3f [snap [expr {$oy + [lindex $own 1]}]]]
    select clear
    return $own
}

# Draw a ring of taps, each side a strip of diffusion with contacts and Metal1
proc draw_tap_ring {diff cont x1 y1 x2 y2 width} {
    set inset [expr {($width - 0.3) / 2.0}]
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

# Read the kit's npn13G2 PCell with Nx = 1 into Magic as cell npn13G2
# Magic's own npn13g2 generator writes layers that the kit's DRC deck
# refuses, so KLayout draws the PCell in the working folder and Magic reads
# it read-only, which keeps its layers. Returns its bounding box in um.
proc read_kit_npn13G2 {kit cell} {
    global who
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
    load $cell
    return [list $x1 $y1 $x2 $y2]
}
