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

# Join the two sweeps, dropping the repeated 1 GHz point
proc ::trends::join_sweeps {low high} {
    set curves [dict create]
    set count [expr {[llength [dict get $low freq]] - 1}]
    foreach name {freq s11 s21 s12 s22} {
        dict set curves $name [concat [lrange [dict get $low $name] 0 [expr {$count - 1}]] [dict get $high $name]]
    }
    return $curves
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
    return [join_sweeps $low $high]
}

# Bound on k in one sense from ngspice, with Lm
# The search is that of ::ladder::predict::bound: k doubles from 0.001 until
# K is under 1, then the last step is halved down to a part in 1000. Returns
# {} where K stays above 1 up to 0.99.
proc ::trends::sp_bound {sizes tables corner sense folder {steps 40}} {
    set probe {{size} {
        upvar 1 sizes sizes tables tables corner corner sense sense folder folder
        set k [expr {$sense * $size}]
        set curves [::trends::sp_curves $sizes $tables $corner 1 $k $folder]
        expr {[::ladder::sparam::k_min $curves] < 1}
    }}
    if {[apply $probe 0.0]} {
        return 0.0
    }
    set low 0.0
    set high ""
    for {set size 0.001} {$size < 0.99 * 2} {set size [expr {2 * $size}]} {
        set size [expr {min($size, 0.99)}]
        if {[apply $probe $size]} {
            set high $size
            break
        }
        set low $size
        if {$size >= 0.99} {
            break
        }
    }
    if {$high eq ""} {
        return ""
    }
    for {set step 0} {$step < $steps && $high - $low >= 1e-3 * $high} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[apply $probe $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {$sense * $high}]
}
