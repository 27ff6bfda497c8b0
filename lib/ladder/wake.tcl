# Wake time of the amplifier

# Find the ladder packages also when run as signoff's post script
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require ladder::matrix
package require ladder::wrdata
package require ladder::sparam

namespace eval ::ladder::wake {
    namespace export s21_db read_wake windows fit_cycle judge edges cycles post

    # Frequency of the tone in Hz, whose period is the length of a cycle
    variable tone_hz 5e9

    # Band around the enabled S21 that a cycle must stay within in dB
    variable band_db 1.0

    # Least samples in a cycle for the fit of five terms
    variable least_samples 6

    # Cycles at the end of a window that must all be in band
    variable settled_cycles 10

    # Least window after an edge in s
    variable least_window 40e-9

    # Share of the greatest tone amplitude under which a cycle is out of band
    variable tone_floor 0.01

    # Least peak of v(en) in V that is taken as an enable
    # A lower peak means that no edge was driven, and half of it would only
    # turn the noise on a grounded enable into edges.
    variable least_enable 0.5

    # Files that the bench writes
    variable s21_file s21.txt
    variable wake_file wake.txt
}

# Enabled S21 at the tone in dB, from the one row that the deck's sp run
# writes as s21.txt
proc ::ladder::wake::s21_db {path} {
    variable tone_hz
    set curves [::ladder::sparam::read_wrdata $path {s21} 1]
    set found ""
    foreach frequency [dict get $curves freq] value [dict get $curves s21] {
        if {abs($frequency - $tone_hz) <= 1e-6 * $tone_hz} {
            set found [expr {hypot([lindex $value 0], [lindex $value 1])}]
        }
    }
    if {$found eq ""} {
        error [format "wake: %s: no row lies at %g GHz" $path [expr {$tone_hz / 1e9}]]
    }
    if {!($found > 0)} {
        error "wake: $path:2: |S21| is zero, so the enabled gain has no value in dB"
    }
    expr {20 * log10($found)}
}

# Samples of the transient, with the file's path for messages
proc ::ladder::wake::read_wake {path} {
    set curves [::ladder::wrdata::read_real $path time {v(out) v(tone) v(en)}]
    dict set curves path $path
    return $curves
}

# Window after each rising edge of v(en), as {edge end sleep} in s
# An edge is where v(en) crosses half of its greatest value, found by linear
# interpolation, and its window ends at the next falling crossing or at the
# end of the data. The sleep is the time that v(en) was low before the edge,
# and is empty for the first edge, which wakes from the operating point.
proc ::ladder::wake::windows {curves} {
    variable least_enable
    set path [dict get $curves path]
    set times [dict get $curves time]
    set enables [dict get $curves v(en)]

    # Find the threshold
    set greatest [tcl::mathfunc::max {*}$enables]
    if {$greatest < $least_enable} {
        error [format "wake: %s: v(en) peaks at %.4g V, under the %g V of an enable, so there is no rising edge" \
            $path $greatest $least_enable]
    }
    set threshold [expr {$greatest / 2.0}]
    if {[lindex $enables 0] >= $threshold} {
        error [format "wake: %s:2: v(en) starts high at %.4g V, so the run does not start asleep" \
            $path [lindex $enables 0]]
    }

    # Find the crossings
    set rises {}
    set falls {}
    set high 0
    set before_time [lindex $times 0]
    set before [lindex $enables 0]
    foreach time [lrange $times 1 end] value [lrange $enables 1 end] {
        if {($value >= $threshold) != $high} {
            set crossing [expr {$before_time + ($threshold - $before) / ($value - $before) * ($time - $before_time)}]
            if {$high} {
                lappend falls $crossing
            } else {
                lappend rises $crossing
            }
            set high [expr {!$high}]
        }
        set before_time $time
        set before $value
    }

    # Pair each rise with the fall after it
    set result {}
    set previous ""
    foreach rise $rises fall $falls {
        if {$fall eq ""} {
            set fall [lindex $times end]
        }
        if {$previous eq ""} {
            set sleep ""
        } else {
            set sleep [expr {$rise - $previous}]
        }
        lappend result [list $rise $fall $sleep]
        set previous $fall
    }
    return $result
}

# Sum of the products of two lists
proc ::ladder::wake::dot {left right} {
    set sum 0.0
    foreach a $left b $right {
        set sum [expr {$sum + $a * $b}]
    }
    return $sum
}

# Amplitudes of the tone in v(out) and v(tone) over one cycle, as {output tone}
# Each waveform is fitted by least squares with
# a + b u + c u^2 + p cos(2 pi u) + q sin(2 pi u), where u is the time from
# the cycle's start in periods of the tone, which keeps the normal equations
# well conditioned. The trend terms take up the wake pulse on the output,
# which would otherwise leak into the amplitude of a single cycle.
proc ::ladder::wake::fit_cycle {times outputs tones start} {
    variable tone_hz
    set turn [expr {2 * acos(-1.0)}]

    # Build the columns of the model
    set phases [lmap time $times {expr {($time - $start) * $tone_hz}}]
    set columns [list [lrepeat [llength $phases] 1.0] $phases \
        [lmap u $phases {expr {$u * $u}}] \
        [lmap u $phases {expr {cos($turn * $u)}}] \
        [lmap u $phases {expr {sin($turn * $u)}}]]

    # Form the normal equations
    # The matrix helpers solve complex systems, so every real entry is
    # given an imaginary part of zero.
    set rows {}
    set output {}
    set tone {}
    foreach column $columns {
        set row {}
        foreach other $columns {
            lappend row [dot $column $other] 0.0
        }
        lappend rows $row
        lappend output [list [dot $column $outputs] 0.0]
        lappend tone [list [dot $column $tones] 0.0]
    }

    # Solve for both waveforms
    lassign [::ladder::matrix::solve_rows $rows [list $output $tone]] output tone
    list [expr {hypot([lindex $output 6], [lindex $output 8])}] \
        [expr {hypot([lindex $tone 6], [lindex $tone 8])}]
}

# Wake figure of every edge, as a list of dicts
# Each holds edge_s, sleep_s, window_s, wake_ns, settled and cycles, a list of
# {cycle_start_s deviation_db}. The deviation is the cycle's gain less the
# enabled S21 (s21 in dB), and it is empty for a cycle whose tone lies under
# the floor, which cannot be judged and counts as out of band.
proc ::ladder::wake::judge {curves s21} {
    variable tone_hz
    variable band_db
    variable least_samples
    variable settled_cycles
    variable least_window
    variable tone_floor
    set path [dict get $curves path]
    set times [dict get $curves time]
    set outputs [dict get $curves v(out)]
    set tones [dict get $curves v(tone)]
    set count [llength $times]
    set period [expr {1.0 / $tone_hz}]

    # Fit every cycle of every window
    set fits {}
    set first 0
    foreach window [windows $curves] {
        lassign $window edge end sleep
        set length [expr {$end - $edge}]
        if {$length < $least_window} {
            error [format "wake: %s: the window after the edge at %.6g ns is %.6g ns long, under the %g ns that a wake figure needs" \
                $path [expr {$edge * 1e9}] [expr {$length * 1e9}] [expr {$least_window * 1e9}]]
        }

        # Count a cycle that falls short of the window's end by rounding alone
        set cycles [expr {int($length * $tone_hz + 1e-6)}]

        set amplitudes {}
        for {set k 0} {$k < $cycles} {incr k} {
            set start [expr {$edge + $k * $period}]
            set stop [expr {$edge + ($k + 1) * $period}]

            # Find the samples of the cycle, both ends included
            while {$first < $count && [lindex $times $first] < $start} {
                incr first
            }
            set last $first
            while {$last < $count && [lindex $times $last] <= $stop} {
                incr last
            }
            incr last -1
            set samples [expr {$last - $first + 1}]
            if {$samples < $least_samples} {
                error [format "wake: %s: cycle %d after the edge at %.6g ns (%.6g ns to %.6g ns) holds %d samples and the fit needs %d" \
                    $path $k [expr {$edge * 1e9}] [expr {$start * 1e9}] [expr {$stop * 1e9}] $samples $least_samples]
            }

            # Fit the cycle
            if {[catch {fit_cycle [lrange $times $first $last] [lrange $outputs $first $last] \
                    [lrange $tones $first $last] $start} amplitude]} {
                error [format "wake: %s: the fit of cycle %d after the edge at %.6g ns fails: %s" \
                    $path $k [expr {$edge * 1e9}] $amplitude]
            }
            lappend amplitudes $amplitude
        }
        lappend fits [list $edge $sleep $length $amplitudes]
    }

    # Find the greatest tone
    set greatest 0.0
    foreach fit $fits {
        foreach amplitude [lindex $fit 3] {
            set greatest [expr {max($greatest, [lindex $amplitude 1])}]
        }
    }
    if {!($greatest > 0)} {
        error [format "wake: %s: v(tone) holds no tone at %g GHz in any window" $path [expr {$tone_hz / 1e9}]]
    }

    # Judge each cycle against the band
    set result {}
    foreach fit $fits {
        lassign $fit edge sleep length amplitudes
        set cycles {}
        set bad ""
        set k 0
        foreach amplitude $amplitudes {
            lassign $amplitude output tone
            if {$tone < $tone_floor * $greatest} {
                set deviation ""
            } elseif {$output == 0} {
                set deviation -Inf
            } else {
                set deviation [expr {20 * log10($output / ($tone / 2)) - $s21}]
            }
            if {$deviation eq "" || abs($deviation) > $band_db} {
                set bad $k
            }
            lappend cycles [list [expr {$edge + $k * $period}] $deviation]
            incr k
        }

        # Take the end of the last cycle out of band, or the whole window
        # when one of the last cycles is out
        set settled [expr {$bad eq "" || $bad < [llength $amplitudes] - $settled_cycles}]
        if {!$settled} {
            set wake [expr {$length * 1e9}]
        } elseif {$bad eq ""} {
            set wake 0.0
        } else {
            set wake [expr {($bad + 1) * $period * 1e9}]
        }
        lappend result [dict create edge_s $edge sleep_s $sleep window_s $length \
            wake_ns $wake settled $settled cycles $cycles]
    }
    return $result
}

# Read both files of a run and judge every edge
proc ::ladder::wake::run {folder} {
    variable s21_file
    variable wake_file
    set s21 [s21_db [file join $folder $s21_file]]
    dict create s21_db $s21 edges [judge [read_wake [file join $folder $wake_file]] $s21]
}

# Edge time, sleep before it, wake figure and settling of every edge of a run
proc ::ladder::wake::edges {folder} {
    lmap edge [dict get [run $folder] edges] {
        dict filter $edge key edge_s sleep_s wake_ns settled
    }
}

# Deviation of every cycle of a run, as a list of {cycle_start_s deviation_db}
proc ::ladder::wake::cycles {folder} {
    set result {}
    foreach edge [dict get [run $folder] edges] {
        lappend result {*}[dict get $edge cycles]
    }
    return $result
}

# Figures of the wake bench from the files it wrote into folder, as lines
# of name = number
proc ::ladder::wake::post {folder} {
    set result [run $folder]
    set edges [dict get $result edges]

    # Name each edge by the sleep before it
    set names {}
    foreach edge $edges {
        if {[dict get $edge sleep_s] eq ""} {
            set name wake_settled_ns
        } else {
            set name [format "wake_sleep%d_ns" [expr {round([dict get $edge sleep_s] * 1e9)}]]
        }
        if {$name in $names} {
            error [format "wake: the edge at %.6g ns gives the name %s a second time, so the sleeps must differ by a whole ns" \
                [expr {[dict get $edge edge_s] * 1e9}] $name]
        }
        lappend names $name
    }

    # Count the edges that never settled
    set wakes {}
    set unsettled 0
    foreach edge $edges {
        lappend wakes [dict get $edge wake_ns]
        if {![dict get $edge settled]} {
            incr unsettled
        }
    }

    set lines [list [format "wake_ns = %.6g" [tcl::mathfunc::max {*}$wakes]] \
        [format "s21_5ghz_db = %.6g" [dict get $result s21_db]]]
    foreach name $names wake $wakes {
        lappend lines [format "%s = %.6g" $name $wake]
    }
    lappend lines "unsettled_edges = $unsettled"
    return $lines
}

# Run as signoff's post script of the wake bench
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::ladder::wrdata::post_script wake ::ladder::wake::post
}

package provide ladder::wake 0.1
