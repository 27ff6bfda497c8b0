# Tests of the gain cell's devices and views

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::gaincell
package require ladder::check

set sizes [::ladder::check::read_sizes [file join $root build size dist_amp.tcl]]
set devices [::ladder::gaincell::devices $sizes]

# Find one device's entry by name
proc device {name} {
    global devices
    foreach entry $devices {
        if {[lindex $entry 0] eq $name} {
            return $entry
        }
    }
    error "no device $name"
}

# Read a file whole
proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Sizes by hand

test devices-names {the cell holds M1, Lm, M2, R1 and C1 on the nets that layout and LVS use} -body {
    set found {}
    foreach entry $devices {
        lappend found [lindex $entry 0] [lindex $entry 1] [lindex $entry 2]
    }
    set found
} -result {M1 sg13_lv_nmos {D mid1 G G S VSS B VSS} Lm inductor2 {LA mid2 LB mid1 SUB VSS} M2 sg13_lv_nmos {D D G cg S mid2 B VSS} R1 rppd {P VCAS M cg} C1 cap_cmim {c0 cg c1 VSS}}

test devices-m1 {M1 is 99 um in 18 fingers of 5.5 um at 0.13 um} -body {
    lindex [device M1] 3
} -result {w 99u l 0.13u ng 18}

test devices-m2 {M2 is as wide as M1 in as many fingers} -body {
    lindex [device M2] 3
} -result {w 99u l 0.13u ng 18}

test devices-lm {Lm is one turn 17 um wide, 2.1 um between the leads, 73.14 um inside (107.14 - 2 x 17)} -body {
    lindex [device Lm] 3
} -result {w 17u s 2.1u d 73.14u nr_r 1}

test devices-r1 {R1 is 1 um by 3.7 um: (1032 ohm x 1 um - 70 ohm um) / 260 ohm = 3.70 um} -body {
    lindex [device R1] 3
} -result {w 1u l 3.7u body VSS b 0}

test devices-c1 {C1 is one MIM of 30 um by 30 um} -body {
    lindex [device C1] 3
} -result {w 30u l 30u}

# Refusals

test refuse-no-m1 {sizes without m1 are refused} -body {
    ::ladder::gaincell::devices [dict remove $sizes m1]
} -returnCodes error -result {gaincell: the sizes hold no m1}

test refuse-no-lm {sizes without lm are refused} -body {
    ::ladder::gaincell::devices [dict remove $sizes lm]
} -returnCodes error -result {gaincell: the sizes hold no lm}

test refuse-no-spiral {an lm without its spiral is refused} -body {
    set changed $sizes
    dict set changed lm [dict remove [dict get $sizes lm] spiral]
    ::ladder::gaincell::devices $changed
} -returnCodes error -result {gaincell: the sizes hold no lm spiral}

test refuse-off-grid {fingers off the 5 nm grid are refused} -body {
    set changed $sizes
    dict set changed m1 w_um 99.01
    ::ladder::gaincell::devices $changed
} -returnCodes error -result {gaincell: M1 fingers of 5.50056 um are off the 5 nm grid}

# Views

test views-keys {the views hold the four ports, a schematic and a summary} -body {
    set views [::ladder::gaincell::views $sizes]
    list [lsort [dict keys $views]] [dict get $views ports] [regexp -all {iopin.sym} [dict get $views schematic]]
} -result {{ports schematic summary} {G D VCAS VSS} 4}

test views-summary {the summary names the sizes} -body {
    dict get [::ladder::gaincell::views $sizes] summary
} -result {gain_cell with M1 99 um (18 fingers of 5.5 um, l 0.13 um), M2 99 um (18 fingers of 5.5 um, l 0.13 um), Lm w 17 um s 2.1 um d 73.14 um, R1 1 um by 3.7 um, C1 30 um square}

test schematic-labels {every pin of the schematic has a label} -body {
    set pins 0
    foreach entry $devices {
        incr pins [llength [dict keys [lindex $entry 2]]]
    }
    expr {[regexp -all {lab_pin.sym} [::ladder::gaincell::schematic $sizes]] == $pins}
} -result 1

test step-writes {the schematic step writes the gain cell's schematic from the sizes} -body {
    set path [file join [temporaryDirectory] xschem gain_cell.sch]
    set output [exec tclsh [file join $root bin friar-ladder] schematic -cell gain_cell \
        -sizes [file join $root build size dist_amp.tcl] -out [temporaryDirectory]]
    list [string equal [string trimright [slurp $path]] [::ladder::gaincell::schematic $sizes]] \
        [regexp -line {^schematic: wrote .*gain_cell.sch$} $output]
} -cleanup {
    file delete -force [file join [temporaryDirectory] xschem]
} -result {1 1}

test schematic-committed {the committed schematic is the tool's} -body {
    string equal [string trimright [slurp [file join $root xschem gain_cell.sch]]] [::ladder::gaincell::schematic $sizes]
} -result 1

# The committed netlist is the tool's circuit

# Device lines of a netlist, each reduced to name, nets, model and sizes
proc device_lines {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[string match X* $line]} {
            set words [lsearch -all -inline -not -glob $line m=*]
            lappend found [join $words]
        }
    }
    return [lsort $found]
}

test netlist-matches-tool {xschem's netlist of the written schematic holds the tool's devices, nets and sizes} -body {
    set committed [slurp [file join $root netlist gain_cell.spice]]
    set tool [::ladder::gaincell::spice $sizes]

    # Write the tool's sizes in m as xschem does, except for the MOS
    set lines {}
    foreach line [split $tool "\n"] {
        if {![string match "* sg13_lv_nmos *" $line]} {
            set line [regsub -all {(\m[wlsd]=[0-9.]+)u} $line {\1e-6}]
        }
        lappend lines $line
    }
    set a [device_lines $committed]
    set b [device_lines [join $lines "\n"]]
    list [llength $a] [expr {$a eq $b}]
} -result {5 1}

test netlist-ports {the committed netlist keeps the port order of the symbol} -body {
    regexp -inline -line {^\.subckt gain_cell .*$} [slurp [file join $root netlist gain_cell.spice]]
} -result {{.subckt gain_cell G D VCAS VSS}}

finish
