# Bias law of the cell current

package require ladder::tables
package require ladder::size
package require ladder::characterise

namespace eval ::ladder::bias {
    namespace export pairings window law fit law_line report_lines

    # Pairings of temperature, resistor corner, process and drain-line supply
    variable temperatures {-40 27 85}
    variable corners {bcs typ wcs}
    variable processes {ss tt ff}
    variable supplies {0.9 1.0 1.1}

    # Power in hand under its row in mW
    variable power_margin 2.0
}

# Every pairing, each a dictionary, the supply as a share of the nominal
proc ::ladder::bias::pairings {sizes} {
    variable temperatures
    variable corners
    variable processes
    variable supplies
    set found {}
    foreach temperature $temperatures {
        foreach corner $corners {
            foreach process $processes {
                foreach share $supplies {
                    lappend found [dict create temperature $temperature corner $corner process $process \
                        supply [expr {$share * [dict get $sizes spec vdrain_v]}]]
                }
            }
        }
    }
    return $found
}

# The sizing's corners as pairings, each with its name
proc ::ladder::bias::named {sizes} {
    set found [dict create]
    dict for {name setting} $::ladder::size::corners {
        dict set found $name [dict create temperature [dict get $setting temperature] corner [dict get $setting rppd] \
            process [string range [dict get $setting section] 4 end] \
            supply [expr {[dict get $sizes spec vdrain_v] * [dict get $setting supply]}]]
    }
    return $found
}

# Place of a pairing in a list, comparing the supply as a number
proc ::ladder::bias::find {pairings pairing} {
    set index 0
    foreach other $pairings {
        if {[dict get $other temperature] == [dict get $pairing temperature]
                && [dict get $other corner] eq [dict get $pairing corner]
                && [dict get $other process] eq [dict get $pairing process]
                && abs([dict get $other supply] - [dict get $pairing supply]) < 1e-9} {
            return $index
        }
        incr index
    }
    error "bias: the corner [label $pairing] is not among the pairings"
}

# Name of a pairing
proc ::ladder::bias::label {pairing} {
    dict with pairing {
        return [format "%s %s %g C %.1f V" $process $corner $temperature $supply]
    }
}

# Table of a pairing's process and temperature
proc ::ladder::bias::table {folder pairing} {
    variable cache
    set name [::ladder::characterise::table_name mos_[dict get $pairing process] [dict get $pairing temperature]]
    if {![info exists cache($folder,$name)]} {
        set cache($folder,$name) [::ladder::tables::read_table [file join $folder $name]]
    }
    return $cache($folder,$name)
}

# Gain in dB and power in mW of a pairing at a cell current in A
proc ::ladder::bias::figures {sizes folder pairing current} {
    set m1 [dict get $sizes m1]
    set width [dict get $m1 w_um]
    set stages [dict get $sizes spec stages]
    set z0 [dict get $sizes spec z0_ohm]
    set point [::ladder::tables::lookup [table $folder $pairing] [dict get $m1 l_um] [dict get $m1 vds_v] \
        [expr {$current / $width * 1e6}]]
    set gm [expr {$width * [::ladder::size::gm_effective $point]}]
    set gain [expr {20 * log10($stages * $gm * $z0 / 2) - [dict get $sizes targets line_loss_db] \
        - $::ladder::size::feed_loss_db}]
    set power [expr {($stages * $current * [dict get $pairing supply] + [bias_power $sizes $pairing]) * 1e3}]
    return [list $gain $power]
}

# Power in W of the bias cell at a pairing, VDD at VDL's share of its nominal
proc ::ladder::bias::bias_power {sizes pairing} {
    set spec [dict get $sizes spec]
    return [::ladder::size::bias_power $spec [dict get $pairing temperature] [dict get $pairing corner] \
        [expr {[dict get $pairing supply] / [dict get $spec vdrain_v]}]]
}

# Window of cell current in A, the least for the gain and the greatest for the power
proc ::ladder::bias::window {sizes folder pairing} {
    variable power_margin
    set gain_margin $::ladder::size::gain_margin
    set m1 [dict get $sizes m1]
    set stages [dict get $sizes spec stages]
    set z0 [dict get $sizes spec z0_ohm]
    set gain [expr {[dict get $sizes spec s21_mid_db] + $gain_margin + [dict get $sizes targets line_loss_db] \
        + $::ladder::size::feed_loss_db}]
    set gm [expr {2.0 / ($stages * $z0) * pow(10, $gain / 20)}]
    set density [::ladder::size::density_for [table $folder $pairing] [dict get $m1 l_um] [dict get $m1 w_um] $gm]
    set least [expr {[dict get $m1 w_um] * $density * 1e-6}]
    set greatest [expr {(([dict get $sizes spec power_mw] - $power_margin) * 1e-3 - [bias_power $sizes $pairing]) \
        / ([dict get $pairing supply] * $stages)}]
    return [list $least $greatest]
}

# Cell current in A of a law at a pairing
# The reference takes a share ptat of a voltage that rises with absolute
# temperature and the rest from a flat one, across rppd, so the current at
# 27 C and typical rppd is scale.
proc ::ladder::bias::law {ptat scale pairing} {
    set temperature [dict get $pairing temperature]
    set corner [dict get $pairing corner]
    if {![dict exists $::ladder::size::rppd_ratio $corner $temperature]} {
        error "bias: no rppd value for the corner $corner at $temperature C"
    }
    set ratio [dict get $::ladder::size::rppd_ratio $corner $temperature]
    set kelvin [expr {($temperature + 273.15) / 300.15}]
    return [expr {$scale * ($ptat * $kelvin + 1 - $ptat) / $ratio}]
}

# Share and scale of the law that fits the most pairings, the named corners first
# For each share, every pairing allows an interval of scale, and the scale that
# lies in the most intervals, within those of the named corners, is kept.
# Of equal counts the widest stretch of scale wins.
proc ::ladder::bias::fit {sizes folder {steps 100}} {
    set named [named $sizes]
    set all [pairings $sizes]
    set windows {}
    foreach pairing $all {
        lappend windows [window $sizes $folder $pairing]
    }
    set best ""
    for {set step 0} {$step <= $steps} {incr step} {
        set ptat [expr {double($step) / $steps}]
        set intervals {}
        foreach pairing $all bounds $windows {
            set unit [law $ptat 1.0 $pairing]
            lappend intervals [list [expr {[lindex $bounds 0] / $unit}] [expr {[lindex $bounds 1] / $unit}]]
        }

        # Hold the scale inside every named corner's interval
        set low 0.0
        set high Inf
        dict for {name pairing} $named {
            lassign [lindex $intervals [find $all $pairing]] from to
            set low [expr {max($low, $from)}]
            set high [expr {min($high, $to)}]
        }
        if {$low > $high} {
            continue
        }

        # Count the pairings between neighbouring edges
        set edges [list $low $high]
        foreach interval $intervals {
            foreach edge $interval {
                if {$edge > $low && $edge < $high} {
                    lappend edges $edge
                }
            }
        }
        set edges [lsort -real -unique $edges]
        if {[llength $edges] == 1} {
            lappend edges [lindex $edges 0]
        }
        foreach from [lrange $edges 0 end-1] to [lrange $edges 1 end] {
            set middle [expr {($from + $to) / 2}]
            set count 0
            foreach interval $intervals {
                if {$middle >= [lindex $interval 0] && $middle <= [lindex $interval 1]} {
                    incr count
                }
            }
            set width [expr {($to - $from) / $middle}]
            if {$best eq "" || $count > [dict get $best count] \
                    || ($count == [dict get $best count] && $width > [dict get $best width])} {
                set best [dict create ptat $ptat scale $middle count $count width $width]
            }
        }
    }
    if {$best eq ""} {
        error "size: no blend of PTAT and flat current holds tt, slow_hot and fast_cold in their windows"
    }
    return [dict merge $best [dict create pairings [llength $all]]]
}

# Every pairing with its window, its current and its margins, misses marked
proc ::ladder::bias::rows {sizes folder ptat scale {chosen {}}} {
    variable power_margin
    set gain_margin $::ladder::size::gain_margin
    if {$chosen eq ""} {
        set chosen [pairings $sizes]
    }
    set found {}
    foreach pairing $chosen {
        lassign [window $sizes $folder $pairing] least greatest
        set current [law $ptat $scale $pairing]
        lassign [figures $sizes $folder $pairing $current] gain power
        set marks {}
        if {$gain < [dict get $sizes spec s21_mid_db] + $gain_margin} {
            lappend marks UNDER
        }
        if {$power > [dict get $sizes spec power_mw] - $power_margin} {
            lappend marks OVER
        }
        lappend found [dict create pairing $pairing least $least greatest $greatest current $current \
            gain_db $gain power_mw $power marks $marks]
    }
    return $found
}

# Pairing of least gain or greatest power among rows
proc ::ladder::bias::worst {rows key} {
    set worst ""
    foreach row $rows {
        set value [dict get $row $key]
        if {$worst eq "" || ($key eq "gain_db" ? $value < [dict get $worst $key] : $value > [dict get $worst $key])} {
            set worst $row
        }
    }
    return $worst
}

# Report line of the law
proc ::ladder::bias::law_line {law} {
    return [format "size: bias law %.0f%% PTAT and %.0f%% flat across rppd, %.3f mA at 27 C and typical rppd, fits %d of %d pairings" \
        [expr {[dict get $law ptat] * 100}] [expr {(1 - [dict get $law ptat]) * 100}] [expr {[dict get $law scale] * 1e3}] \
        [dict get $law count] [dict get $law pairings]]
}

# Report lines of the law and every pairing
proc ::ladder::bias::report_lines {law rows} {
    set out [list [law_line $law]]
    lappend out [format "size: %-22s %8s %8s %10s %8s %9s  (power of the cells and the bias cell from VDL and VDD)" \
        pairing "least mA" "most mA" "current mA" "S21 dB" "power mW"]
    foreach row $rows {
        lappend out [string trimright [format "size: %-22s %8.3f %8.3f %10.3f %8.2f %9.2f %s" [label [dict get $row pairing]] \
            [expr {[dict get $row least] * 1e3}] [expr {[dict get $row greatest] * 1e3}] \
            [expr {[dict get $row current] * 1e3}] [dict get $row gain_db] [dict get $row power_mw] \
            [join [dict get $row marks] " "]]]
    }
    set low [worst $rows gain_db]
    set high [worst $rows power_mw]
    lappend out [format "size: least S21 %.2f dB at %s, greatest power %.2f mW at %s" [dict get $low gain_db] \
        [label [dict get $low pairing]] [dict get $high power_mw] [label [dict get $high pairing]]]
    return $out
}

package provide ladder::bias 0.1
