# Bias cell extraction

# Magic extracts each npn13G2 with an emitter node of its own that no wire
# reaches, so each npn13G2 is written back with the emitter net and the
# name of its device in netlist/bias.spice; the layout names each npn13G2
# use after its device.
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
        puts stderr "extract_bias: the npn13G2 emitter $emitter belongs to no device of the netlist"
        exit 1
    }
    set device [dict get $npn $use]
    lappend bipolars [format "X%s %s %s %s %s npn13G2 %s" [dict get $device name] $collector $base \
        [dict get $device emitter] $substrate [dict get $device sizes]]
    dict unset npn $use
}
if {[dict size $npn] > 0} {
    puts stderr "extract_bias: no npn13G2 is extracted for [dict keys $npn]"
    exit 1
}
set lines $kept

# Merge the fingers of each transistor into one device with ng, as for the
# gain cell
lassign [merge_fingers $lines] lines merged

# Write the netlist
write_extraction ../bias.spice "* bias, extracted by magic/extract_bias.tcl (make pex)" $lines [concat $merged $bipolars]
puts "extract_bias: wrote ../bias.spice with [llength $merged] MOS and [llength $bipolars] npn13G2"
quit -noprompt
