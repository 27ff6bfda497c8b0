# The schematic step: each cell's xschem schematic and symbol from the sizes

package require cmdline

namespace eval ::ladder::schematic {
    namespace export main paths

    # Cells that the step writes, each with the package that sizes and draws it
    variable cells {bias ladder::biascell gain_cell ladder::gaincell enable_driver ladder::driver dist_amp ladder::amp}

    # Find the project root from this file, never from the current folder
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Refuse a command line that the step cannot run
proc ::ladder::schematic::refuse {message} {
    return -code error -errorcode {LADDER USAGE} "schematic: $message"
}

# Views of one cell from the sizes: a dict of ports, schematic, summary and
# files, the last a dict of further paths (under the folder of views) to text
proc ::ladder::schematic::views {cell sizes} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "schematic: no cell $cell, only [join [dict keys $cells] {, }]"
    }
    set package [dict get $cells $cell]
    package require $package
    set views [::${package}::views $sizes]

    # Add the bias cell's benches, which stand beside the amplifier's testbenches
    if {$cell eq "bias"} {
        package require ladder::biasbench
        dict set views files [::ladder::biasbench::decks $sizes]
    }
    return $views
}

# Paths that one cell writes, relative to the folder of views
proc ::ladder::schematic::paths {cell} {
    set paths [list xschem/$cell.sch xschem/$cell.sym]
    if {$cell eq "bias"} {
        package require ladder::biasbench
        foreach bench $::ladder::biasbench::benches {
            lappend paths benches/$bench.sp
        }
    }
    if {$cell eq "dist_amp"} {
        package require ladder::amp
        package require ladder::testbench
        lappend paths $::ladder::amp::coupling_file
        foreach bench $::ladder::testbench::benches {
            lappend paths xschem/tb_$bench.sch
        }
    }
    return $paths
}

# Usage of the step, with the files of each cell
proc ::ladder::schematic::usage {} {
    variable cells
    set lines [list "schematic -cell CELL ?options?" "" \
        "Each cell's files are written under the -out folder (the project root" \
        "by default), and only once every view is made:"]
    foreach cell [dict keys $cells] {
        lappend lines [format "  %-10s %s" $cell [join [paths $cell] {, }]]
    }
    lappend lines ""
    return [join $lines "\n"]
}

# Command line of the step
proc ::ladder::schematic::main {arguments} {
    variable cells
    variable root
    set options [list \
        [list cell.arg "" "cell to write, one of [join [dict keys $cells] {, }]"] \
        [list sizes.arg [file join $root build size dist_amp.tcl] "sizes file"] \
        [list out.arg $root "folder of views"]]
    array set given [::cmdline::getoptions arguments $options [usage]]
    if {[llength $arguments] > 0} {
        refuse "unknown argument $arguments"
    }
    if {$given(cell) eq ""} {
        refuse "-cell is required, one of [join [dict keys $cells] {, }]"
    }
    if {![dict exists $cells $given(cell)]} {
        refuse "no cell $given(cell), only [join [dict keys $cells] {, }]"
    }

    # Make every view before writing any file
    package require ladder::check
    package require ladder::xschem
    package require ladder::files
    set cell $given(cell)
    set views [views $cell [::ladder::check::read_sizes $given(sizes)]]
    set folder $given(out)

    # End every file with a newline, as the committed views do
    set written [list \
        [file join $folder xschem $cell.sch] [dict get $views schematic]\n \
        [file join $folder xschem $cell.sym] [::ladder::xschem::symbol $cell [dict get $views ports]]\n]
    if {[dict exists $views files]} {
        dict for {path text} [dict get $views files] {
            lappend written [file join $folder $path] $text\n
        }
    }
    puts "schematic: [dict get $views summary]"

    # Write them all at once
    ::ladder::files::write_all $written
    foreach {path text} $written {
        puts "schematic: wrote $path"
    }
}

package provide ladder::schematic 0.1
