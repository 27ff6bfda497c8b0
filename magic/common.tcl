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
