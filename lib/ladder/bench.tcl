# Signoff decks run outside signoff

package require ladder::size

namespace eval ::ladder::bench {
    namespace export run

    # Cells whose committed netlists every deck is given
    variable cells {gain_cell bias enable_driver dist_amp}
}

# Run one of the signoff decks in ngspice at one of the sizing's corners or
# crossings, or at the setting that -setting gives under the name corner,
# with its sections, temperature and supplies, in a folder of its own beside
# the kit's .spiceinit, the inductor model and the cells' netlists, and
# return ngspice's log
# signoff puts the models, temperature, parameters and cells in front of a
# deck and reads each .include of $ROOT from the project; this does the same
# with the netlists of the schematics. -views names the folder that holds
# the netlists, the written testbenches and the coupling cards (the project
# by default), and -spec the specification whose supplies the deck takes.
# A deck that the tool does not write is taken from the project's benches/.
proc ::ladder::bench::run {root bench corner folder args} {
    variable cells
    array set given [list -views $root -spec [file join $root spec dist_amp.spec] -setting {}]
    foreach {option value} $args {
        if {![info exists given($option)]} {
            error "bench: unknown option $option, expected -views, -spec or -setting"
        }
        set given($option) $value
    }
    if {$given(-setting) ne ""} {
        set setting $given(-setting)
        foreach key {section temperature rppd hbt supply} {
            if {![dict exists $setting $key]} {
                error "bench: the setting of $corner gives no $key"
            }
        }
    } elseif {[catch {::ladder::size::case $corner} setting]} {
        error "bench: no corner or crossing $corner, only [join [concat [dict keys $::ladder::size::corners] \
            [dict keys $::ladder::size::crossings]] {, }]"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "bench: PDK_ROOT is not set"
    }
    package require ladder::spec
    set spec [::ladder::spec::read_spec $given(-spec)]
    set mos [dict get $setting section]
    set res res_[dict get $setting rppd]
    set cap cap_[dict get $setting rppd]
    set hbt hbt_[dict get $setting hbt]
    set temp [dict get $setting temperature]
    lassign [::ladder::size::supplies $spec $setting] vdrain vdd
    set vdrain [format %.4g $vdrain]
    set vdd [format %.4g $vdd]
    set deck [file join $given(-views) benches $bench]
    if {![file exists $deck]} {
        set deck [file join $root benches $bench]
    }
    puts "bench: $bench at $corner in $folder"
    file delete -force $folder
    file mkdir $folder
    set file [open $deck]
    set lines [split [read $file] "\n"]
    close $file
    set includes {}
    foreach cell $cells {
        lappend includes ".include $cell.spice"
        file copy [file join $given(-views) netlist $cell.spice] $folder
    }
    set views [file normalize $given(-views)]
    set file [open [file join $folder deck.sp] w]
    puts $file [join [list "[lindex $lines 0] at $corner" ".lib cornerMOShv.lib $mos" ".lib cornerMOSlv.lib $mos" \
        ".lib cornerHBT.lib $hbt" ".lib cornerRES.lib $res" ".lib cornerCAP.lib $cap" \
        ".include inductor2.spice" {*}$includes ".param vdrain=$vdrain vdd=$vdd" ".temp $temp" \
        {*}[lmap line [lrange $lines 1 end] {string map [list {$ROOT} $views] $line}]] "\n"]
    close $file
    file copy [file join $root models inductor2.spice] $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    if {[catch {exec sh -c "cd '$folder' && PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1"}]} {
        package require ladder::files
        error "bench: ngspice failed on $bench at $corner, from [file join $folder run.log]:\n[::ladder::files::reason [file join $folder run.log]]"
    }
    set file [open [file join $folder run.log]]
    set log [read $file]
    close $file
    return $log
}

package provide ladder::bench 0.1
