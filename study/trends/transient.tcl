# Step response of the ideal-line amplifier near the bound on k

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require cmdline
package require ladder::netlist
package require ladder::sparam
source [file join $root study trends ngspice.tcl]

set options {
    {sizes.arg "build/size/dist_amp.tcl" "sizes file"}
    {tables.arg "tables" "folder of the characterisation tables"}
    {corner.arg "tt" "corner"}
    {work.arg "build/trends/transient" "folder for the runs"}
    {out.arg "" "file for the results table, none by default"}
}
array set given [::cmdline::getoptions argv $options "tclsh study/trends/transient.tcl ?options?"]
cd $root
set sizes [::ladder::check::read_sizes $given(sizes)]

# Set the step, time grid and envelope windows in s and V
# The windows are 0.25 ns long, because at the bounds the ringing falls to
# the solver's noise within about 1 ns and longer windows leave too few to fit.
set step_height 1e-3
set step_delay 100e-12
set step_rise 10e-12
set time_step 1e-12
set stop 10e-9
set window 0.25e-9
set settle 0.5e-9

# Fit the growth only between these ringing amplitudes
# Below the floor the samples hold the solver's noise (30 nV to 170 nV
# peak-to-peak at k 0), and above the ceiling the cells limit, so an
# oscillation stops growing there whatever its start.
set floor 3e-7
set ceiling 50e-3

# Deck of a step into 50-ohm ports
# The ports of netlist::ideal are sp port sources, so they are swapped for a
# pwl source behind 50 ohm and a 50-ohm load. .options interp puts the output
# on the fixed time step, and the maximum step keeps the solver at or under it.
proc step_deck {sizes k} {
    global given step_height step_delay step_rise time_step stop
    set z0 [dict get $sizes spec z0_ohm]
    set control [list "tran $time_step $stop 0 $time_step" "set wr_singlescale" "set wr_vecnames" "wrdata tran.txt v(p2)"]
    set deck [::ladder::netlist::ideal $sizes $given(tables) $given(corner) [dict create lm 1 k $k k_half 0.0 control $control]]
    set source [format "vin src 0 pwl(0 0 %g 0 %g %g)\nrs src p1 %s" $step_delay [expr {$step_delay + $step_rise}] $step_height $z0]
    foreach {port replacement} [list "vp1 p1 0 dc 0 ac 1 portnum 1 z0 $z0" $source \
            "vp2 p2 0 dc 0 ac 0 portnum 2 z0 $z0" "rl p2 0 $z0" ".control" ".options interp\n.control"] {
        if {[string first $port $deck] < 0} {
            error "transient: the ideal-line deck has no line '$port' to replace"
        }
        set deck [string map [list $port $replacement] $deck]
    }
    return $deck
}

# Read the time and output columns that wrdata wrote
proc read_tran {path} {
    set file [open $path]
    set lines [split [string trim [read $file]] "\n"]
    close $file
    set times {}
    set values {}
    foreach line [lrange $lines 1 end] {
        lassign [regexp -all -inline {\S+} $line] time value
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 2} {
        error "transient: $path holds no samples"
    }
    return [list $times $values]
}

# Samples less their least-squares line
proc detrend {times values} {
    set count [llength $times]
    set mean_t [expr {[tcl::mathop::+ {*}$times] / $count}]
    set mean_v [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach t $times v $values {
        set sxy [expr {$sxy + ($t - $mean_t) * ($v - $mean_v)}]
        set sxx [expr {$sxx + ($t - $mean_t) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    set result {}
    foreach t $times v $values {
        lappend result [expr {$v - $mean_v - $slope * ($t - $mean_t)}]
    }
    return $result
}

# Frequency of a ringing from its upward zero crossings
proc ringing_frequency {times residue} {
    set crossings {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $residue 0 end-1] v1 [lrange $residue 1 end] {
        if {$v0 < 0 && $v1 >= 0} {
            lappend crossings [expr {$t0 + (0 - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    if {[llength $crossings] < 3} {
        return ""
    }
    expr {([llength $crossings] - 1) / ([lindex $crossings end] - [lindex $crossings 0])}
}

# Envelope of the ringing in successive windows after the step has settled
proc envelope {times values} {
    global window settle stop step_delay
    set windows {}
    for {set start [expr {$step_delay + $settle}]} {$start + $window <= $stop * (1 + 1e-9)} {set start [expr {$start + $window}]} {
        set window_times {}
        set window_values {}
        foreach t $times v $values {
            if {$t >= $start && $t < $start + $window} {
                lappend window_times $t
                lappend window_values $v
            }
        }
        set residue [detrend $window_times $window_values]
        set spread [expr {[tcl::mathfunc::max {*}$residue] - [tcl::mathfunc::min {*}$residue]}]
        lappend windows [dict create centre [expr {$start + $window / 2}] pp $spread \
            frequency [ringing_frequency $window_times $residue]]
    }
    return $windows
}

# Growth rate in dB/ns fitted to the windows between floor and ceiling
# The fit takes the first run of windows above the floor and ends where the
# ringing falls under the floor or reaches the ceiling.
proc growth {windows} {
    global floor ceiling
    set points {}
    foreach entry $windows {
        set spread [dict get $entry pp]
        if {$spread >= $ceiling} {
            break
        }
        if {$spread <= $floor} {
            if {[llength $points] > 0} {
                break
            }
            continue
        }
        lappend points [dict get $entry centre] [expr {20 * log10($spread)}]
    }
    if {[llength $points] < 6} {
        return ""
    }
    set count [expr {[llength $points] / 2}]
    set sum_t 0.0
    set sum_y 0.0
    foreach {t y} $points {
        set sum_t [expr {$sum_t + $t}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_t [expr {$sum_t / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach {t y} $points {
        set sxy [expr {$sxy + ($t - $mean_t) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($t - $mean_t) ** 2}]
    }
    expr {$sxy / $sxx * 1e-9}
}

# Find ngspice's bounds in both senses
set bounds [dict create]
foreach sense {1 -1} label {positive negative} {
    puts "transient: $label bound on k, ngspice"
    set edge [::trends::sp_bound $sizes $given(tables) $given(corner) $sense [file join $given(work) bound_$label]]
    if {$edge eq ""} {
        puts stderr "transient: ngspice finds no $label bound up to 0.99"
        exit 1
    }
    dict set bounds $label $edge
    puts [format "transient: %s bound %+.4f" $label $edge]
}

# Take k 0, each bound and twice each bound
set cases [list k0 0.0]
foreach label {positive negative} {
    set edge [dict get $bounds $label]
    lappend cases ${label}_bound [format %.5f $edge] ${label}_twice [format %.5f [expr {2 * $edge}]]
}

set rows {}
foreach {name k} $cases {
    set folder [file join $given(work) $name]

    # Take K from the sp run at the same k
    puts "transient: $name, k $k, sp"
    set curves [::trends::sp_curves $sizes $given(tables) $given(corner) 1 $k [file join $folder sp]]
    lassign [::ladder::sparam::k_min_at $curves] least where

    # Run the step
    puts "transient: $name, k $k, tran"
    ::trends::write_deck $folder [step_deck $sizes $k]
    ::trends::run_deck $folder
    lassign [read_tran [file join $folder tran.txt]] times values
    set windows [envelope $times $values]
    set rate [growth $windows]

    # Take the frequency where the fitted ringing is largest
    set largest ""
    foreach entry $windows {
        if {[dict get $entry pp] >= $ceiling} {
            break
        }
        if {$largest eq "" || [dict get $entry pp] > [dict get $largest pp]} {
            set largest $entry
        }
    }
    set frequency [expr {[dict get $largest pp] > $floor ? [dict get $largest frequency] : ""}]
    set first [dict get [lindex $windows 0] pp]
    set last [dict get [lindex $windows end] pp]
    set under ""
    foreach entry $windows {
        if {[dict get $entry pp] <= $floor} {
            set under [dict get $entry centre]
            break
        }
    }
    if {$rate eq ""} {
        set verdict [expr {$last < $first ? "decaying" : "undecided"}]
    } else {
        set verdict [expr {$rate > 0 && $last > $first ? "growing" : ($rate < 0 && $last < $first ? "decaying" : "undecided")}]
    }
    puts [format "transient: %s, least K %.3f, ringing %s, %s" $name $least \
        [expr {$rate eq "" ? "under the floor" : [format "%+.1f dB/ns" $rate]}] $verdict]
    lappend rows [list $name $k $least $where $first $last $rate $under $frequency $verdict]
}

# Print the results
set lines [list \
    [format "Corner %s, step of %g mV with %g ps rise, %g ps step, %g ns stop, ngspice's bounds %+.5f and %+.5f." \
        $given(corner) [expr {$step_height * 1e3}] [expr {$step_rise * 1e12}] [expr {$time_step * 1e12}] [expr {$stop * 1e9}] \
        [dict get $bounds positive] [dict get $bounds negative]] "" \
    "| Case | k | Least K from sp | Ringing, first window | Ringing, last window | Growth | Ringing frequency | Ringing |" \
    "|---|---|---|---|---|---|---|---|"]
foreach row $rows {
    lassign $row name k least where first last rate under frequency verdict
    lappend lines [format "| %s | %s | %.3f at %.2f GHz | %.3g mV | %.3g mV | %s | %s | %s |" $name $k $least [expr {$where / 1e9}] \
        [expr {$first * 1e3}] [expr {$last * 1e3}] \
        [expr {$rate ne "" ? [format "%+.1f dB/ns" $rate] : ($under eq "" ? "too few windows" : [format "under %g uV by %.2f ns" [expr {$floor * 1e6}] [expr {$under * 1e9}]])}] \
        [expr {$frequency eq "" ? "none above the floor" : [format "%.2f GHz" [expr {$frequency / 1e9}]]}] $verdict]
}
set text [join $lines "\n"]
puts $text
if {$given(out) ne ""} {
    set file [open $given(out) w]
    puts $file "<!-- Generated by study/trends/transient.tcl -->"
    puts $file $text
    close $file
    puts "transient: wrote $given(out)"
}
