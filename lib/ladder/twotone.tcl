# Two-tone intercept of the amplifier

# Find the ladder packages also when run as signoff's post script
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require ladder::wrdata

namespace eval ::ladder::twotone {
    namespace export amplitude source_amplitude products iip3 window post

    # Tones in Hz and the available power of each at the source in dBm
    variable tones {9.9e9 10.1e9}
    variable power_dbm -25.0

    # Source and load resistance in ohm
    variable source_ohm 50.0
    variable load_ohm 50.0

    # Transient in s: a fixed step, a settling time from the operating point
    # and a window that holds 99 periods of the lower tone and 101 of the upper
    variable step 0.5e-12
    variable settle 10e-9
    variable window 10e-9

    # Deepest product under its tone in dB that the transient resolves
    # With reltol at 1e-5 the solver's own error lies near 100 dB under the
    # tones, so a product deeper than this is numerical noise and no figure.
    variable floor_db 120.0

    # File that the bench writes
    variable file tones.txt
}

# Peak amplitude of the source voltage of each tone in V
proc ::ladder::twotone::source_amplitude {} {
    variable power_dbm
    variable source_ohm
    expr {sqrt(8 * $source_ohm * 1e-3 * 10 ** ($power_dbm / 10.0))}
}

# Fundamentals and third-order products as a dict of name to frequency
proc ::ladder::twotone::products {} {
    variable tones
    lassign $tones low high
    dict create low $low high $high im3_low [expr {2 * $low - $high}] im3_high [expr {2 * $high - $low}]
}

# Peak amplitude of one line by a single-bin DFT over uniform samples
# The window must hold a whole number of periods of the line, so that every
# other line of the window falls on a null and none leaks in.
proc ::ladder::twotone::amplitude {samples step frequency} {
    set count [llength $samples]
    set turn [expr {2 * acos(-1.0) * $frequency * $step}]
    set re 0.0
    set im 0.0
    set k 0
    foreach value $samples {
        set phase [expr {$turn * $k}]
        set re [expr {$re + $value * cos($phase)}]
        set im [expr {$im - $value * sin($phase)}]
        incr k
    }
    expr {2 * hypot($re, $im) / $count}
}

# Indices of the first and last sample of the window, the last window of the run
# The window starts exactly one window before the last sample and leaves
# that sample out, so the step and every line must divide it evenly.
proc ::ladder::twotone::window {times} {
    variable step
    variable settle
    variable window

    # Check that the window divides into steps and periods
    set count [expr {round($window / $step)}]
    if {abs($count * $step - $window) > 1e-6 * $step} {
        error "twotone: the window of $window s is not a whole number of $step s steps"
    }
    dict for {name frequency} [products] {
        set periods [expr {$frequency * $window}]
        if {abs($periods - round($periods)) > 1e-6} {
            error [format "twotone: the window holds %.6g periods of %s at %g GHz, not a whole number" \
                $periods $name [expr {$frequency / 1e9}]]
        }
    }

    # Check the spacing of the samples
    set rows [llength $times]
    if {$rows < $count + 1} {
        error "twotone: the run holds $rows samples and the window needs [expr {$count + 1}]"
    }
    for {set k 1} {$k < $rows} {incr k} {
        set spacing [expr {[lindex $times $k] - [lindex $times $k-1]}]
        if {abs($spacing - $step) > 1e-3 * $step} {
            error [format "twotone: the samples at %g s are %g s apart, not the fixed step of %g s" \
                [lindex $times $k] $spacing $step]
        }
    }

    # Check that the window starts after the settling time
    set first [expr {$rows - 1 - $count}]
    set start [lindex $times $first]
    if {$start < $settle - 0.5 * $step} {
        error [format "twotone: the window starts at %g s, before the settling time of %g s" $start $settle]
    }
    return [list $first [expr {$rows - 2}]]
}

# Power in dBm of a peak amplitude
# Note that divisor is 8R for the available power of a source voltage and
# 2R for the power that a voltage gives a load.
proc ::ladder::twotone::dbm {amplitude divisor frequency} {
    if {$amplitude <= 0} {
        error [format "twotone: the line at %g GHz has no amplitude" [expr {$frequency / 1e9}]]
    }
    expr {10 * log10($amplitude * $amplitude / $divisor / 1e-3)}
}

# Input intercept in dBm of each side and of the worse side
# Each product is judged against the tone beside it, the lower product at
# 2f1-f2 against f1 and the upper at 2f2-f1 against f2. The powers are a dict
# of input and output powers in dBm by the names of products.
proc ::ladder::twotone::iip3 {powers} {
    variable floor_db

    # Refuse a product lost in the numerical noise
    foreach {tone product} {low im3_low high im3_high} {
        set depth [expr {[dict get $powers output $tone] - [dict get $powers output $product]}]
        if {$depth > $floor_db} {
            error [format "twotone: %s lies %.1f dB under its tone, deeper than the %g dB that the transient resolves" \
                $product $depth $floor_db]
        }
    }

    set low [expr {[dict get $powers input low] \
        + ([dict get $powers output low] - [dict get $powers output im3_low]) / 2.0}]
    set high [expr {[dict get $powers input high] \
        + ([dict get $powers output high] - [dict get $powers output im3_high]) / 2.0}]
    dict create low $low high $high worst [expr {min($low, $high)}]
}

# Input and output powers of every line from the samples of a run
proc ::ladder::twotone::powers {curves} {
    variable step
    variable source_ohm
    variable load_ohm
    lassign [window [dict get $curves time]] first last
    set source [lrange [dict get $curves v(src)] $first $last]
    set output [lrange [dict get $curves v(out)] $first $last]
    set result [dict create input {} output {}]
    dict for {name frequency} [products] {
        if {$name in {low high}} {
            dict set result input $name [dbm [amplitude $source $step $frequency] [expr {8 * $source_ohm}] $frequency]
        }
        dict set result output $name [dbm [amplitude $output $step $frequency] [expr {2 * $load_ohm}] $frequency]
    }
    return $result
}

# Figure of the linearity bench from the file it wrote into folder
proc ::ladder::twotone::post {folder} {
    variable file
    set curves [::ladder::wrdata::read_real [file join $folder $file] time {v(src) v(out)}]
    set intercepts [iip3 [powers $curves]]
    return [list [format "iip3_dbm = %.6g" [dict get $intercepts worst]]]
}

# Run as signoff's post script of the linearity bench
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::ladder::wrdata::post_script twotone ::ladder::twotone::post
}

package provide ladder::twotone 0.1
