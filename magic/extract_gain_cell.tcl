# Gain cell extraction

# Magic reads the spiral as a TopMetal2 wire that shorts LA to LB, so the
# ring is cut away in this run's copy of the spiral and the inductor2 is
# written back as a device from the generator's record. The spiral's own
# capacitance then comes from the inductor2 model.
drc off
units microns
puts "extract_gain_cell: working in [pwd]"

# Read the spiral record
source ../gds/gain_cell_lm.tcl
set lead_y [dict get $spiral lead_y]
set lead_top [expr {$lead_y + 0.5}]
set w [dict get $spiral w]
set s [dict get $spiral s]
set dout [dict get $spiral dout]

# Keep only the lead ends of the spiral
load gain_cell_lm
select top cell
set whole [box values]
box [lindex $whole 0] $lead_top [lindex $whole 2] [lindex $whole 3]
erase metal7
select clear

# Name the nets on the lead ends
load gain_cell
foreach {name x} [list lm_la [dict get $spiral la_x] lm_lb [dict get $spiral lb_x]] {
    set y [expr {($lead_y + $lead_top) / 2}]
    box $x $y $x $y
    label $name c metal7
}

# Extract with wiring capacitance
select top cell
extract path .
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o gain_cell_magic.spice

# Read the netlist back
set file [open gain_cell_magic.spice]
set lines [split [read $file] "\n"]
close $file

# Find the substrate net from the transistor bodies
set bodies {}
foreach line $lines {
    if {[regexp {^X\S+ \S+ \S+ \S+ (\S+) sg13_lv_nmos } $line -> body] && $body ni $bodies} {
        lappend bodies $body
    }
}
if {[llength $bodies] != 1} {
    puts stderr "extract_gain_cell: expected one substrate net, found [llength $bodies] ($bodies)"
    exit 1
}

# Check that both lead nets are there
set text [join $lines "\n"]
foreach name {lm_la lm_lb} {
    if {![regexp "\\m$name\\M" $text]} {
        puts stderr "extract_gain_cell: net $name is not in the extraction"
        exit 1
    }
}

# Read a SPICE number with its scale letter
proc spice_number {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> value letter] || ![string is double -strict $value]} {
        puts stderr "extract_gain_cell: cannot read the number $text"
        exit 1
    }
    return [expr {$letter eq "" ? $value : $value * $scale($letter)}]
}

# Merge the fingers of each transistor into one device with ng
# Magic writes one device per finger, which the kit's model simulates with
# about 30% more gate capacitance than the same fingers given as one device
# with ng, as the schematic and the kit's own LVS deck have them. Magic's
# diffusion areas are left out, because it puts a node's whole area on one
# finger, and the model then works them out from ng as in the schematic.
set groups [dict create]
set kept {}
foreach line $lines {
    if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_\w+) (.*)$} $line -> drain gate source body model sizes]} {
        lappend kept $line
        continue
    }
    foreach name {w l} {
        if {![regexp "\\m$name=(\\S+)" $sizes -> size($name)]} {
            puts stderr "extract_gain_cell: no $name in: $line"
            exit 1
        }
    }
    set width [spice_number $size(w)]
    set key [list $model $gate $body $size(l) {*}[lsort [list $drain $source]]]
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create drain $drain source $source finger $width width 0.0 fingers 0]
    }
    if {abs([dict get $groups $key finger] - $width) > 1e-12} {
        puts stderr "extract_gain_cell: fingers of unequal width on gate $gate"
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

# Put the spiral back as a device, d being the ring's inner width
set d [expr {$dout - 2 * $w}]
set device [format "XLm lm_la lm_lb %s inductor2 w=%gu s=%gu d=%gu nr_r=1" [lindex $bodies 0] $w $s $d]
set out [open gain_cell.spice w]
puts $out "* gain_cell, extracted by magic/extract_gain_cell.tcl (make pex)"
foreach line [lrange $lines 1 end] {
    if {$line eq ".ends"} {
        puts $out [join $merged "\n"]
        puts $out $device
    }
    puts $out $line
}
close $out
puts "extract_gain_cell: wrote gain_cell.spice with $device"
quit -noprompt
