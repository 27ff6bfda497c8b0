# Ngspice runs of the trend study

package require ladder::netlist
package require ladder::sparam

namespace eval ::trends {

    # Bench grid in two sp runs, written with wrdata
    variable control {
        "sp dec 20 10e6 1e9"
        "set wr_singlescale"
        "set wr_vecnames"
        "wrdata low.txt S_1_1 S_2_1 S_1_2 S_2_2"
        "sp lin 237 1e9 60e9"
        "wrdata high.txt S_1_1 S_2_1 S_1_2 S_2_2"
    }
}

# Write a deck beside the kit's .spiceinit
proc ::trends::write_deck {folder text} {
    file delete -force $folder
    file mkdir $folder
    set file [open [file join $folder deck.sp] w]
    puts $file $text
    close $file
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
}

# Run ngspice on a written deck
proc ::trends::run_deck {folder} {
    if {[catch {exec sh -c "cd '$folder' && PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1"}]} {
        error "trends: ngspice failed, see [file join $folder run.log]"
    }
}

# S parameters of the ideal-line amplifier from ngspice on the bench grid
# The half sections are left uncoupled, as in the study's prediction.
proc ::trends::sp_curves {sizes tables corner keep_lm k folder} {
    variable control
    set options [dict create lm $keep_lm k $k k_half 0.0 control $control]
    write_deck $folder [::ladder::netlist::ideal $sizes $tables $corner $options]
    run_deck $folder
    set low [::ladder::sparam::read_wrdata [file join $folder low.txt] {s11 s21 s12 s22}]
    set high [::ladder::sparam::read_wrdata [file join $folder high.txt] {s11 s21 s12 s22}]
    return [::ladder::sparam::join_sweeps $low $high]
}

# Test of ngspice that K falls below 1 at k, with Lm
proc ::trends::sp_falls {sizes tables corner folder k} {
    set curves [::trends::sp_curves $sizes $tables $corner 1 $k $folder]
    expr {[::ladder::sparam::k_min $curves] < 1}
}

# Bound on k in one sense from ngspice, by the prediction's own search
proc ::trends::sp_bound {sizes tables corner sense folder {steps 40}} {
    return [::ladder::predict::search_bound [list ::trends::sp_falls $sizes $tables $corner $folder] $sense $steps]
}
