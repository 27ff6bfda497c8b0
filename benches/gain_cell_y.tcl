# Gain cell Y-parameter bench

set root [file dirname [file dirname [file normalize [info script]]]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set views [dict create schematic netlist/gain_cell.spice extracted build/pex/gain_cell.spice]
set names {id_ma y21_low_ms cin_ff y21_ms y21_deg}

# Pick the views asked for, or a view given as name=netlist
set asked {}
foreach word $argv {
    if {[regexp {^([^=]+)=(.+)$} $word -> view netlist]} {
        dict set views $view [file normalize $netlist]
        set word $view
    }
    lappend asked $word
}
if {$asked eq ""} {
    set asked [dict keys $views]
}

# Run one view in a folder of its own
proc run_view {view netlist} {
    global root kit names
    set folder [file join $root build bench gain_cell_y $view]
    file delete -force $folder
    file mkdir $folder
    if {![file exists $netlist]} {
        error "gain_cell_y: $view netlist $netlist is missing"
    }
    file copy $netlist [file join $folder cell.spice]
    file copy [file join $root models inductor2.spice] $folder
    file copy [file join $root benches gain_cell_y.sp] $folder
    file copy [file join $kit libs.tech ngspice .spiceinit] $folder

    set ::env(PDK) ihp-sg13g2
    if {[catch {exec sh -c "cd '$folder' && ngspice -b gain_cell_y.sp > run.log 2>&1"} message]} {
        error "gain_cell_y: ngspice failed on the $view netlist, see $folder/run.log"
    }
    set file [open [file join $folder run.log]]
    set log [read $file]
    close $file

    set figures [dict create]
    foreach name $names {
        if {![regexp -line "^figure $name (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "gain_cell_y: no figure $name for the $view netlist, see $folder/run.log"
        }
        dict set figures $name $value
    }
    return $figures
}

# Frequency of each figure, from the ac analysis that the deck runs before it
# The headers are read from the deck rather than typed here, so they cannot
# drift from the frequencies that the figures are measured at.
proc figure_frequencies {deck} {
    global names
    set file [open $deck]
    set text [read $file]
    close $file
    set analysis ""
    set frequencies [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "op"} {
            set analysis op
        } elseif {[regexp {^ac\s+lin\s+1\s+(\S+)\s+(\S+)$} $line -> start stop]} {
            if {$start ne $stop} {
                error "gain_cell_y: $deck runs ac from $start to $stop, and a figure needs one frequency"
            }
            set analysis [format %gG [expr {$start / 1e9}]]
        } elseif {[regexp {^ac\s} $line]} {
            error "gain_cell_y: $deck runs '$line', and a figure needs an ac lin 1 at one frequency"
        } elseif {[regexp {^let\s+(\w+)\s*=} $line -> name] && $name in $names} {
            if {$analysis eq ""} {
                error "gain_cell_y: $deck takes $name before any analysis"
            }
            dict set frequencies $name $analysis
        }
    }
    foreach name $names {
        if {![dict exists $frequencies $name]} {
            error "gain_cell_y: $deck does not take the figure $name"
        }
    }
    return $frequencies
}

# Label a header with its frequency, leaving the operating point bare
proc header {frequencies name quantity unit} {
    set frequency [dict get $frequencies $name]
    if {$frequency eq "op"} {
        return "$quantity $unit"
    }
    return "$quantity $frequency $unit"
}

# Print a table of every view
if {[catch {figure_frequencies [file join $root benches gain_cell_y.sp]} frequencies]} {
    puts stderr $frequencies
    exit 1
}
puts [format "%-10s %8s %14s %14s %14s %14s" view [header $frequencies id_ma ID mA] \
    [header $frequencies y21_low_ms Y21 mS] [header $frequencies cin_ff Cin fF] \
    [header $frequencies y21_ms Y21 mS] [header $frequencies y21_deg Y21 deg]]
foreach view $asked {
    if {![dict exists $views $view]} {
        puts stderr "gain_cell_y: unknown view $view, expected one of [dict keys $views]"
        exit 1
    }
    if {[catch {run_view $view [file join $root [dict get $views $view]]} figures]} {
        puts stderr $figures
        exit 1
    }
    dict with figures {
        puts [format "%-10s %8.2f %14.2f %14.1f %14.2f %14.1f" $view $id_ma $y21_low_ms $cin_ff $y21_ms $y21_deg]
    }
}
