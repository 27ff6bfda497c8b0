# The schematic step: each cell's xschem schematic and symbol from the sizes

package require cmdline

namespace eval ::ladder::schematic {
    namespace export main

    # Cells that the step writes, each with the package that sizes and draws it
    variable cells {bias ladder::biascell gain_cell ladder::gaincell dist_amp ladder::amp}
}

# Views of one cell from the sizes: a dict of ports, schematic, summary and
# files, the last a dict of further paths (under the project's root) to text
proc ::ladder::schematic::views {cell sizes} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "schematic: no cell $cell, only [join [dict keys $cells] {, }]"
    }
    set package [dict get $cells $cell]
    package require $package
    return [::${package}::views $sizes]
}

# Command line of the step
proc ::ladder::schematic::main {arguments} {
    set options {
        {cell.arg "bias" "cell to write"}
        {sizes.arg "build/size/dist_amp.tcl" "sizes file"}
        {out.arg "" "schematic, by default xschem/CELL.sch"}
        {root.arg "." "project root for the cell's further files"}
    }
    array set given [::cmdline::getoptions arguments $options "schematic ?options?"]
    if {[llength $arguments] > 0} {
        error "schematic: unknown argument $arguments"
    }
    if {$given(out) eq ""} {
        set given(out) [file join xschem $given(cell).sch]
    }
    package require ladder::check
    package require ladder::xschem
    set views [views $given(cell) [::ladder::check::read_sizes $given(sizes)]]
    set written [list $given(out) [dict get $views schematic] \
        [file rootname $given(out)].sym [::ladder::xschem::symbol $given(cell) [dict get $views ports]]]
    if {[dict exists $views files]} {
        dict for {path text} [dict get $views files] {
            lappend written [file join $given(root) $path] $text
        }
    }
    puts "schematic: [dict get $views summary]"
    foreach {path text} $written {
        file mkdir [file dirname $path]
        set file [open $path w]
        puts $file $text
        close $file
        puts "schematic: wrote $path"
    }
}

package provide ladder::schematic 0.1
