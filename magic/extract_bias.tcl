# Bias cell extraction

# Magic extracts each npn13G2 with an emitter node of its own that no wire
# reaches, so each npn13G2 is written back with the emitter net and the
# name of its device in netlist/bias.spice; the layout names each npn13G2
# use after its device. The fingers of each MOS are merged as in
# extract_gain_cell.tcl.
drc off
units microns
puts "extract_bias: working in [pwd]"

# Read the devices of subcircuit bias from the netlist
set file [open ../../../netlist/bias.spice]
set schematic [read $file]
close $file
set npn [dict create]
foreach line [split $schematic "\n"] {
    if {[regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) npn13G2 (.*)$} $line -> name collector base emitter substrate sizes]} {
        dict set npn [string tolower $name] [dict create name $name emitter $emitter sizes $sizes]
    }
}

# Extract with wiring capacitance
load bias
select top cell
extract path .
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o bias_magic.spice

# Read the netlist back
set file [open bias_magic.spice]
set lines [split [read $file] "\n"]
close $file

# Read a SPICE number with its scale letter
proc spice_number {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> value letter] || ![string is double -strict $value]} {
        puts stderr "extract_bias: cannot read the number $text"
        exit 1
    }
    return [expr {$letter eq "" ? $value : $value * $scale($letter)}]
}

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

# Merge the fingers of each transistor into one device with ng
# Magic writes one device per finger, which the kit's model simulates with
# more gate capacitance than the same fingers given as one device with ng,
# as the schematic has them. Magic's diffusion areas are left out, because
# it puts a node's whole area on one finger, and the model then works them
# out from ng as in the schematic.
set groups [dict create]
set kept {}
foreach line $lines {
    if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_\w+) (.*)$} $line -> drain gate source body model sizes]} {
        lappend kept $line
        continue
    }
    foreach name {w l} {
        if {![regexp "\\m$name=(\\S+)" $sizes -> size($name)]} {
            puts stderr "extract_bias: no $name in: $line"
            exit 1
        }
    }
    set width [spice_number $size(w)]
    set key [list $model $gate $body $size(l) {*}[lsort [list $drain $source]]]
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create drain $drain source $source finger $width width 0.0 fingers 0]
    }
    if {abs([dict get $groups $key finger] - $width) > 1e-12} {
        puts stderr "extract_bias: fingers of unequal width on gate $gate"
        exit 1
    }
    dict set groups $key width [expr {[dict get $groups $key width] + $width}]
    dict set groups $key fingers [expr {[dict get $groups $key fingers] + 1}]
}
set lines $kept

# Take the body net as the source where it is one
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

# Write the netlist
set out [open ../bias.spice w]
puts $out "* bias, extracted by magic/extract_bias.tcl (make pex)"
foreach line [lrange $lines 1 end] {
    if {$line eq ".ends"} {
        puts $out [join $merged "\n"]
        puts $out [join $bipolars "\n"]
    }
    puts $out $line
}
close $out
puts "extract_bias: wrote ../bias.spice with [llength $merged] MOS and [llength $bipolars] npn13G2"
quit -noprompt
