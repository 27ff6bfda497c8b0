# Gain cell extraction

# Magic reads the spiral as a TopMetal2 wire that shorts LA to LB, so the
# ring is cut away in this run's copy of the spiral and the inductor2 is
# written back as a device from the generator's record. The spiral's own
# capacitance then comes from the inductor2 model.
drc off
units microns
set who extract_gain_cell
source [file join [file dirname [info script]] common.tcl]
puts "$who: working in [pwd]"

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

# Extract with wiring capacitance and read the netlist back
set lines [extract_lines gain_cell_magic.spice]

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

# Merge the fingers of each transistor into one device with ng
lassign [merge_fingers $lines] lines merged

# Put the spiral back as a device, d being the ring's inner width
set d [expr {$dout - 2 * $w}]
set device [format "XLm lm_la lm_lb %s inductor2 w=%gu s=%gu d=%gu nr_r=1" [lindex $bodies 0] $w $s $d]
write_extraction gain_cell.spice "* gain_cell, extracted by magic/extract_gain_cell.tcl (make pex)" $lines [concat $merged [list $device]]
puts "extract_gain_cell: wrote gain_cell.spice with $device"
quit -noprompt
