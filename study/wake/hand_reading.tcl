# Second reading of a wake bench run

# The wake figure read from the output's extrema rather than from the post
# script's fits: each extremum of v(out) and of v(tone) is taken from a
# parabola through its sample and the two beside it, and its swing is its
# distance from the mean of the two extrema beside it, which cancels a
# straight drift such as the wake pulse. Run it on a run folder of the
# wake bench, for example build/sim/spec/wake/tt.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require ladder::wrdata
package require ladder::wake

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh study/wake/hand_reading.tcl RUN_FOLDER"
    exit 2
}
set folder [lindex $argv 0]

# Extrema of one curve as {time value}
proc extrema {times values} {
    set found {}
    for {set i 1} {$i < [llength $values] - 1} {incr i} {
        lassign [lrange $times [expr {$i - 1}] [expr {$i + 1}]] t0 t1 t2
        lassign [lrange $values [expr {$i - 1}] [expr {$i + 1}]] v0 v1 v2
        if {($v1 - $v0) * ($v2 - $v1) >= 0} {
            continue
        }

        # Fit the parabola through the three samples
        set a [expr {(($v2 - $v1) / ($t2 - $t1) - ($v1 - $v0) / ($t1 - $t0)) / ($t2 - $t0)}]
        set b [expr {($v1 - $v0) / ($t1 - $t0) - $a * ($t0 + $t1)}]
        set peak [expr {-$b / (2 * $a)}]
        lappend found [list $peak [expr {$v1 + $a * ($peak - $t1) ** 2 + ($b + 2 * $a * $t1) * ($peak - $t1)}]]
    }
    return $found
}

# Swings of one curve between two times, each {time swing}
proc swings {times values from to} {
    set inside {}
    set kept {}
    foreach time $times value $values {
        if {$time >= $from - 0.3e-9 && $time <= $to + 0.3e-9} {
            lappend inside $time
            lappend kept $value
        }
    }
    set points [extrema $inside $kept]
    set found {}
    for {set i 1} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $points $i] time value
        if {$time < $from || $time > $to} {
            continue
        }
        set beside [expr {([lindex $points $i-1 1] + [lindex $points $i+1 1]) / 2}]
        lappend found [list $time [expr {abs($value - $beside) / 2}]]
    }
    return $found
}

# Read the run and judge each edge's window
set s21_db [::ladder::wake::s21_db [file join $folder s21.txt]]
set curves [::ladder::wake::read_wake [file join $folder wake.txt]]
set times [dict get $curves time]
set out [dict get $curves v(out)]
set tone [dict get $curves v(tone)]
foreach window [::ladder::wake::windows $curves] {
    lassign $window edge end
    set tone_swings [lsort -real [lmap pair [swings $times $tone $edge $end] {lindex $pair 1}]]
    set incident [expr {[lindex $tone_swings [expr {[llength $tone_swings] / 2}]] / 2}]
    set last 0.0
    foreach pair [swings $times $out $edge $end] {
        lassign $pair time swing
        set deviation [expr {20 * log10($swing / $incident) - $s21_db}]
        if {abs($deviation) > 1.0} {
            set last [expr {$time - $edge}]
        }
    }
    puts [format "edge at %.2f ns: last extremum out of 1 dB %.2f ns after it" [expr {$edge * 1e9}] [expr {$last * 1e9}]]
}
