# Bias cell extraction

# Magic extracts each npn13G2 with an emitter node of its own that no wire
# reaches, so each npn13G2 is written back with the emitter net and the
# name of its device in netlist/bias.spice; the layout names each npn13G2
# use after its device. The MOS fingers are written back as one device for
# each use, which the layout also names after its device, so that parallel
# devices such as MR1_1 and MR1_2 stay apart.
drc off
units microns
set who extract_bias
source [file join [file dirname [info script]] common.tcl]
puts "$who: working in [pwd]"

# Read the devices of subcircuit bias from the netlist
set file [open [netlist_path]]
set schematic [read $file]
close $file
set npn [dict create]
foreach line [split $schematic "\n"] {
    if {[regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) npn13G2 (.*)$} $line -> name collector base emitter substrate sizes]} {
        dict set npn [string tolower $name] [dict create name $name emitter $emitter sizes $sizes]
    }
}

# Extract with wiring capacitance and read the netlist back
load bias
set lines [extract_lines bias_magic.spice]

# Write each npn13G2 back with its emitter net
# Magic names the unreached emitter node after the use, as q2_1/a_..., and
# exchanges le and we, which are left out for the schematic's sizes.
set kept {}
set bipolars {}
foreach line $lines {
    if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) npn13g2\M} $line -> collector base emitter substrate]} {
        lappend kept $line
        continue
    }
    if {![regexp {^([^/]+)/} $emitter -> use] || ![dict exists $npn $use]} {
        stop_run "the npn13G2 emitter $emitter belongs to no device of the netlist"
    }
    set device [dict get $npn $use]
    lappend bipolars [format "X%s %s %s %s %s npn13G2 %s" [dict get $device name] $collector $base \
        [dict get $device emitter] $substrate [dict get $device sizes]]
    dict unset npn $use
}
if {[dict size $npn] > 0} {
    stop_run "no npn13G2 is extracted for [dict keys $npn]"
}
set lines $kept

# Read the MOS fingers of each use from a hierarchical netlist
# The flat netlist names no finger's use, so the same views are written
# once more with a subcircuit for each generated cell. Each use is then
# keyed as merge_fingers keys its groups, by its model, gate, body, length
# and drain and source nets.
ext2spice hierarchy on
ext2spice -o bias_uses.spice
set file [open bias_uses.spice]
set text [string map {"\n+" " "} [read $file]]
close $file
set cell ""
set fingers [dict create]
set uses [dict create]
foreach line [split $text "\n"] {
    if {[regexp {^\.subckt (\S+) (.*)$} $line -> cell ports]} {
        continue
    }
    if {[regexp {^\.ends} $line]} {
        set cell ""
        continue
    }
    if {$cell ne "bias" && [regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_\w+) .*\mw=(\S+) l=(\S+)} $line -> drain gate source body model width length]} {
        dict lappend fingers $cell [list $ports $drain $gate $source $body $model $width $length]
        continue
    }
    if {$cell eq "bias" && [regexp {^X(\S+) (.*) (\S+)$} $line -> use nets def] && [dict exists $fingers $def]} {
        set net [dict create]
        foreach port [lindex [dict get $fingers $def] 0 0] node $nets {
            dict set net $port $node
        }
        foreach finger [dict get $fingers $def] {
            lassign $finger - drain gate source body model width length
            set terminals {}
            foreach node [list $drain $gate $source $body] {
                lappend terminals [expr {[dict exists $net $node] ? [dict get $net $node] : "$use/$node"}]
            }
            lassign $terminals drain gate source body
            set key [list $model $gate $body $length {*}[lsort [list $drain $source]]]
            if {[dict exists $uses $key $use]} {
                lassign [dict get $uses $key $use] count finger_width
                if {$finger_width ne $width} {
                    stop_run "fingers of unequal width in $use"
                }
                dict set uses $key $use [list [expr {$count + 1}] $width]
            } else {
                dict set uses $key $use [list 1 $width]
            }
        }
    }
}

# Merge the fingers of each transistor into one device with ng, as for the
# gain cell, then give each use of a merged device its own
lassign [merge_fingers $lines] lines grouped
set merged {}
foreach line $grouped {
    if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (\S+) w=\S+ l=(\S+) ng=(\d+)$} $line -> drain gate source body model length count]} {
        stop_run "cannot read the merged device $line"
    }
    set key [list $model $gate $body $length {*}[lsort [list $drain $source]]]
    if {![dict exists $uses $key]} {
        stop_run "no use holds the fingers of $line"
    }
    set total 0
    dict for {use size} [dict get $uses $key] {
        lassign $size ng width
        incr total $ng
        lappend merged [format "X%s %s %s %s %s %s w=%gu l=%s ng=%d" [string toupper $use] $drain $gate $source $body $model \
            [expr {[spice_um $width] * $ng}] $length $ng]
    }
    if {$total != $count} {
        stop_run "the uses [dict keys [dict get $uses $key]] hold $total fingers, the flat netlist $count"
    }
    dict unset uses $key
}
set unmatched {}
dict for {key group} $uses {
    lappend unmatched {*}[dict keys $group]
}
if {[llength $unmatched] > 0} {
    stop_run "the fingers of $unmatched are not in the flat netlist"
}

# Write the netlist
write_extraction ../bias.spice "* bias, extracted by magic/extract_bias.tcl (make pex)" $lines [concat $merged $bipolars]
puts "extract_bias: wrote ../bias.spice with [llength $merged] MOS and [llength $bipolars] npn13G2"
quit -noprompt
