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

    # Spread of the four cells' current over mismatch samples at tt, as a
    # share, and the count of spreads that the power row keeps in hand
    # The bias DC bench's cells_err_pct over 300 samples gave 3.50% (signoff
    # sim signoff/dist_amp.toml bias_dc --corner tt --schematic --samples 300).
    # Three spreads of the cells' power pass the 2 mW above, so they set the
    # margin wherever the cells draw more than about 19 mW.
    variable mismatch_spread 0.0350
    variable mismatch_count 3

    # Power kept for the enable driver and its keepers in mW
    # They draw leakage and keepers of a few uA when settled.
    variable driver_reserve 0.1

    # Columns of the bias DC bench's records
    variable record_columns {case process passives temperature_c vdd_v vdrain_v reference_ma cells_ma icell_ma
        idl_ma idd_ma ird_ma vline_v stages}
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
    set text [format "%s %s %g C %.1f V" [dict get $pairing process] [dict get $pairing corner] \
        [dict get $pairing temperature] [dict get $pairing supply]]
    if {[dict exists $pairing vdd]} {
        append text [format " %.2f V" [dict get $pairing vdd]]
    }
    return $text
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
    set loss [::ladder::size::sizes_loss_db $sizes [dict get $pairing temperature]]
    set gain [expr {20 * log10($stages * $gm * $z0 / 2) - $loss - $::ladder::size::feed_loss_db}]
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
    set loss [::ladder::size::sizes_loss_db $sizes [dict get $pairing temperature]]
    set gain [expr {[dict get $sizes spec s21_mid_db] + $gain_margin + $loss + $::ladder::size::feed_loss_db}]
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
    set all [pairings $sizes]
    set windows {}
    foreach pairing $all {
        lappend windows [window $sizes $folder $pairing]
    }
    set named [dict values [named $sizes]]
    set law [choose $all $windows [lrepeat [llength $all] 1.0] $named $named $steps]
    if {$law eq ""} {
        error "size: no blend of PTAT and flat current holds tt, slow_hot and fast_cold in their windows"
    }
    return $law
}

# Law of the most pairings from their windows of cell current
# Each pairing's cell current is its law current times a factor, so each
# allows an interval of scale. The scale must lie in the intervals of the
# corners. A share whose scale can also lie in those of every required
# case is taken first, and of those PTAT alone, since it is the reference
# that the bias cell builds. Then the most pairings win, and of equal
# counts the widest stretch of scale. Returns nothing when no share holds
# the corners. Given a fixed share, only that share is tried.
proc ::ladder::bias::choose {all windows factors corners required {steps 100} {fixed ""}} {
    set best ""
    for {set step 0} {$step <= $steps} {incr step} {
        set ptat [expr {double($step) / $steps}]
        if {$fixed ne "" && abs($ptat - $fixed) > 0.5 / $steps} {
            continue
        }
        set intervals {}
        foreach pairing $all bounds $windows factor $factors {
            set unit [expr {[law $ptat 1.0 $pairing] * $factor}]
            lappend intervals [list [expr {[lindex $bounds 0] / $unit}] [expr {[lindex $bounds 1] / $unit}]]
        }

        # Hold the scale inside the corners' intervals, then the required ones'
        set range {}
        foreach chosen [list $corners $required] {
            set low 0.0
            set high Inf
            foreach pairing $chosen {
                lassign [lindex $intervals [find $all $pairing]] from to
                set low [expr {max($low, $from)}]
                set high [expr {min($high, $to)}]
            }
            lappend range $low $high
        }
        lassign $range low high required_low required_high
        if {$low > $high} {
            continue
        }
        set held [expr {$required_low <= $required_high}]
        if {$held} {
            set low $required_low
            set high $required_high
        }
        set alone [expr {$held && $step == $steps}]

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
            set key [list $held $alone $count $width]
            if {$best eq "" || [better $key [dict get $best key]]} {
                set best [dict create ptat $ptat scale $middle count $count width $width held $held key $key]
            }
        }
    }
    if {$best eq ""} {
        return ""
    }
    return [dict merge [dict remove $best key] [dict create pairings [llength $all]]]
}

# Order of two candidates' keys {held alone count width}, first to last
proc ::ladder::bias::better {key other} {
    foreach value $key against $other {
        if {$value != $against} {
            return [expr {$value > $against}]
        }
    }
    return 0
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

# Row of least gain (a key in dB) or greatest power among rows
proc ::ladder::bias::worst {rows key} {
    set worst ""
    foreach row $rows {
        set value [dict get $row $key]
        if {$worst eq "" || ([string match *_db $key] ? $value < [dict get $worst $key] : $value > [dict get $worst $key])} {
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

# Pairing of a named corner or crossing, VDD given where it differs from VDDL's share
proc ::ladder::bias::case_pairing {sizes name} {
    set setting [::ladder::size::case $name]
    lassign [::ladder::size::supplies [dict get $sizes spec] $setting] vdrain vdd
    return [dict create temperature [dict get $setting temperature] corner [dict get $setting rppd] \
        process [string range [dict get $setting section] 4 end] supply $vdrain vdd $vdd name $name]
}

# VDD in V of a pairing
proc ::ladder::bias::vdd {sizes pairing} {
    if {[dict exists $pairing vdd]} {
        return [dict get $pairing vdd]
    }
    set spec [dict get $sizes spec]
    return [expr {[dict get $pairing supply] / [dict get $spec vdrain_v] * [dict get $spec vdd_v]}]
}

# Cases of the bias DC records: every pairing, then the crossings whose supplies split
# Each pairing that is a corner or a crossing carries its name.
proc ::ladder::bias::cases {sizes} {
    set names [concat [dict keys $::ladder::size::corners] [dict keys $::ladder::size::crossings]]
    set found {}
    foreach pairing [pairings $sizes] {
        dict set pairing vdd [vdd $sizes $pairing]
        foreach name $names {
            if {[same [case_pairing $sizes $name] $pairing]} {
                dict set pairing name $name
            }
        }
        lappend found $pairing
    }
    foreach name $names {
        set pairing [case_pairing $sizes $name]
        set known 0
        foreach other $found {
            set known [expr {$known || [same $other $pairing]}]
        }
        if {!$known} {
            lappend found $pairing
        }
    }
    return $found
}

# Test of two pairings for the same process, passives, temperature and supplies
proc ::ladder::bias::same {one two} {
    expr {[dict get $one process] eq [dict get $two process] && [dict get $one corner] eq [dict get $two corner]
        && [dict get $one temperature] == [dict get $two temperature]
        && abs([dict get $one supply] - [dict get $two supply]) < 1e-6
        && abs([dict get $one vdd] - [dict get $two vdd]) < 1e-6}
}

# Names of the corners and of the crossings that the law must hold
proc ::ladder::bias::required {} {
    concat [dict keys $::ladder::size::corners] $::ladder::size::required_crossings
}

# Setting of a pairing for the bench runner, the HBT corner taken with the passives
proc ::ladder::bias::setting {sizes pairing} {
    set spec [dict get $sizes spec]
    return [dict create section mos_[dict get $pairing process] temperature [dict get $pairing temperature] \
        rppd [dict get $pairing corner] hbt [dict get $pairing corner] \
        supply [expr {[dict get $pairing supply] / [dict get $spec vdrain_v]}] \
        vdd_supply [expr {[vdd $sizes $pairing] / [dict get $spec vdd_v]}]]
}

# Records of the bias DC bench, read and checked
# A record file opens with comment lines, then a header of the columns and
# one line per case. Every field must read, so a garbled line stops here.
proc ::ladder::bias::read_records {path} {
    variable record_columns
    if {![file readable $path]} {
        error "bias: no bias DC records at $path"
    }
    set file [open $path]
    set lines [split [read $file] "\n"]
    close $file
    set rows {}
    set header ""
    set number 0
    foreach line $lines {
        incr number
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        set fields [split $line ,]
        if {$header eq ""} {
            if {[join $fields ,] ne [join $record_columns ,]} {
                error "bias: $path:$number: the header is not [join $record_columns ,]"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "bias: $path:$number: [llength $fields] fields, not [llength $header]"
        }
        set row [dict create]
        foreach name $header value $fields {
            if {$name in {case process passives}} {
                if {![regexp {^[a-z_]+$} $value]} {
                    error "bias: $path:$number: cannot read $name $value"
                }
            } elseif {![string is double -strict $value] || ![expr {$value == $value}]} {
                error "bias: $path:$number: cannot read $name $value"
            }
            dict set row $name $value
        }
        if {[dict get $row process] ni {ss tt ff} || [dict get $row passives] ni {bcs typ wcs}} {
            error "bias: $path:$number: no process [dict get $row process] with passives [dict get $row passives]"
        }
        if {[dict get $row reference_ma] <= 0 || [dict get $row cells_ma] <= 0} {
            error "bias: $path:$number: the reference and the cells' current must be positive"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "bias: $path holds no record"
    }
    return $rows
}

# Design that a records file names on its second comment line, or nothing
proc ::ladder::bias::records_design {path} {
    set file [open $path]
    set text [read $file]
    close $file
    if {[regexp -line {^# (\d+ stages, .*)$} $text -> design]} {
        return $design
    }
    return ""
}

# Cases of the sizes that the records lack
# The sizes need only their specification here, so the records can be
# judged before the sizing runs.
proc ::ladder::bias::lacking {records sizes} {
    set found {}
    foreach pairing [cases $sizes] {
        if {[catch {record $records $sizes $pairing}]} {
            lappend found $pairing
        }
    }
    return $found
}

# Record of a pairing
proc ::ladder::bias::record {records sizes pairing} {
    foreach row $records {
        if {[dict get $row process] eq [dict get $pairing process] && [dict get $row passives] eq [dict get $pairing corner]
                && [dict get $row temperature_c] == [dict get $pairing temperature]
                && abs([dict get $row vdrain_v] - [dict get $pairing supply]) < 1e-3
                && abs([dict get $row vdd_v] - [vdd $sizes $pairing]) < 1e-3} {
            return $row
        }
    }
    error "bias: the bias DC records hold no case [label $pairing] with VDD [format %.2f [vdd $sizes $pairing]] V"
}

# Cells' current over the stages' reference current at a record
# The reference is the PTAT current that the bias cell aims for, so this
# holds the mirror's and replica's errors and the rise with VDDL. The
# stages are the record's own, so that another design can read it.
proc ::ladder::bias::cell_factor {sizes row} {
    return [expr {[dict get $row cells_ma] / ([dict get $row stages] * [dict get $row reference_ma])}]
}

# PTAT share of the reference that the bias cell builds
proc ::ladder::bias::built_ptat {sizes} {
    package require ladder::biascell
    return $::ladder::biascell::ptat
}

# Share of the reference that the whole fingers of the mirror give at a law's scale
# This follows the bias cell's design, but takes the replica's share of M1's
# fingers as it comes, so that a design whose fingers the replica does not
# divide can still be sized.
proc ::ladder::bias::mirror_share {sizes scale} {
    package require ladder::biascell
    set ratio [expr {double([dict get $sizes m1 ng]) / $::ladder::biascell::replica_fingers}]
    set ideal [expr {$::ladder::biascell::mirror_trim * $scale / $ratio / $::ladder::biascell::core_current \
        * $::ladder::biascell::core_fingers}]
    return [expr {round($ideal) / $ideal}]
}

# Power in mW of the cells at a current in A, with the bias cell's recorded draws and the driver's reserve
proc ::ladder::bias::counted_power {sizes row current} {
    variable driver_reserve
    set stages [dict get $sizes spec stages]
    set vdrain [dict get $row vdrain_v]
    return [expr {$stages * $current * 1e3 * $vdrain + [dict get $row idl_ma] * $vdrain \
        + [dict get $row idd_ma] * [dict get $row vdd_v] + $driver_reserve}]
}

# Least cell current in A for the gain row with its margin, by the prediction, for each process, passives and temperature
# The prediction's gain does not depend on the supply, which only moves the
# current, so the nine pairings of one process, passives and temperature
# share it.
proc ::ladder::bias::gains {sizes folder} {
    package require ladder::predict
    variable temperatures
    variable corners
    variable processes
    set level [expr {[dict get $sizes spec s21_mid_db] + $::ladder::size::gain_margin}]
    set found [dict create]
    foreach temperature $temperatures {
        foreach corner $corners {
            foreach process $processes {
                set setting [dict create section mos_$process temperature $temperature rppd $corner]
                set pairing [dict create temperature $temperature corner $corner process $process \
                    supply [dict get $sizes spec vdrain_v]]
                set guess [lindex [window $sizes $folder $pairing] 0]
                set model [::ladder::predict::gain_model $sizes $folder $setting]
                dict set found [list $process $corner $temperature] \
                    [dict create least [::ladder::predict::least_current $model $level $guess] model $model]
            }
        }
    }
    return $found
}

# Power in mW kept in hand under the row at a cell current in A: the fixed
# margin or the cells' spread over mismatch, whichever is greater
proc ::ladder::bias::margin_mw {sizes row current} {
    variable power_margin
    variable mismatch_spread
    variable mismatch_count
    set cells [expr {[dict get $sizes spec stages] * $current * 1e3 * [dict get $row vdrain_v]}]
    return [expr {max($power_margin, $mismatch_count * $mismatch_spread * $cells)}]
}

# Whether the counted power at a cell current in A leaves less than its margin under the row
proc ::ladder::bias::over {sizes row current} {
    expr {[counted_power $sizes $row $current] + [margin_mw $sizes $row $current] > [dict get $sizes spec power_mw]}
}

# Window of cell current in A at a pairing: the prediction's least for the gain, the counted power's greatest
# The greatest is the lower of the currents that leave the fixed margin
# and the cells' spread over mismatch under the row.
proc ::ladder::bias::case_window {sizes gains row pairing} {
    variable power_margin
    variable mismatch_spread
    variable mismatch_count
    set least [dict get $gains [list [dict get $pairing process] [dict get $pairing corner] [dict get $pairing temperature]] least]
    set spare [expr {[dict get $sizes spec power_mw] - [counted_power $sizes $row 0.0]}]
    set cell [expr {1e-3 / ([dict get $sizes spec stages] * [dict get $row vdrain_v])}]
    set fixed [expr {($spare - $power_margin) * $cell}]
    set spread [expr {$spare * $cell / (1 + $mismatch_count * $mismatch_spread)}]
    return [list $least [expr {min($fixed, $spread)}]]
}

# Law fitted to the prediction's windows over every pairing, holding the corners and the required crossings
proc ::ladder::bias::case_fit {sizes gains records {steps 100} {fixed ""}} {
    set all [pairings $sizes]
    set windows {}
    set factors {}
    foreach pairing $all {
        set row [record $records $sizes $pairing]
        lappend windows [case_window $sizes $gains $row $pairing]
        lappend factors [cell_factor $sizes $row]
    }
    set corners {}
    set held {}
    foreach name [required] {
        set pairing [case_pairing $sizes $name]
        set place [find $all $pairing]
        if {$name in [dict keys $::ladder::size::corners]} {
            lappend corners [lindex $all $place]
        }
        lappend held [lindex $all $place]
    }
    set law [choose $all $windows $factors $corners $held $steps $fixed]
    if {$law eq "" && $fixed ne ""} {
        error [format "size: no scale of the bias cell as built (%.0f%% PTAT) holds tt, slow_hot and fast_cold in the windows of the prediction" \
            [expr {$fixed * 100}]]
    }
    if {$law eq ""} {
        error "size: no blend of PTAT and flat current holds tt, slow_hot and fast_cold in the windows of the prediction"
    }
    return $law
}

# Every case of the records with its window, currents and both sets of figures, misses marked
# The law's current times the recorded factor gives the cells' current at
# the law, and the built reference's current times the mirror's share and
# the factor gives the cells' current as built. The formula's S21 and power are worked at the law's
# current as the first sizing does; the predicted S21 and the counted power
# at the cell current.
proc ::ladder::bias::case_rows {sizes folder gains records ptat scale built_scale {chosen {}}} {
    set level [expr {[dict get $sizes spec s21_mid_db] + $::ladder::size::gain_margin}]
    set share [mirror_share $sizes $built_scale]
    set built_ptat [built_ptat $sizes]
    if {$chosen eq ""} {
        set chosen [cases $sizes]
    }
    set found {}
    foreach pairing $chosen {
        set row [record $records $sizes $pairing]
        lassign [case_window $sizes $gains $row $pairing] least greatest
        set law [law $ptat $scale $pairing]
        set factor [cell_factor $sizes $row]
        set current [expr {$law * $factor}]
        set built [expr {[law $built_ptat $built_scale $pairing] * $share * $factor}]
        lassign [figures $sizes $folder $pairing $law] formula_gain formula_power
        set model [dict get $gains [list [dict get $pairing process] [dict get $pairing corner] [dict get $pairing temperature]] model]
        set figures [dict create]
        foreach {name value} [list gain_db $current built_db $built] {
            dict set figures $name [::ladder::predict::mid_band_db $model $value]
        }
        set marks {}
        set built_marks {}
        foreach {list gain cells} [list marks [dict get $figures gain_db] $current built_marks [dict get $figures built_db] $built] {
            if {$gain < $level} {
                lappend $list UNDER
            }
            if {[over $sizes $row $cells]} {
                lappend $list OVER
            }
        }
        set rd [expr {[dict get $row ird_ma] * [dict get $sizes spec stages] / [dict get $row cells_ma]}]
        lappend found [dict create pairing $pairing name [expr {[dict exists $pairing name] ? [dict get $pairing name] : ""}] \
            least $least greatest $greatest law $law current $current built $built \
            formula_db $formula_gain formula_mw $formula_power gain_db [dict get $figures gain_db] \
            power_mw [counted_power $sizes $row $current] built_db [dict get $figures built_db] \
            built_mw [counted_power $sizes $row $built] rd_ma [expr {$rd * max($current, $built) * 1e3}] \
            marks $marks built_marks $built_marks]
    }
    return $found
}

# Report line of the bias cell as built
proc ::ladder::bias::built_line {law} {
    format "size: the bias cell is built %.0f%% PTAT at %.3f mA at 27 C and typical rppd, which fits %d of %d pairings%s" \
        [expr {[dict get $law ptat] * 100}] [expr {[dict get $law scale] * 1e3}] [dict get $law count] [dict get $law pairings] \
        [expr {[dict get $law held] ? " and holds every required crossing" : " but not every required crossing"}]
}

# Report lines of the law fitted to the prediction, the named cases and every other pairing
proc ::ladder::bias::case_lines {law rows} {
    set wanted [dict get $law wanted]
    set out [list [law_line $wanted]]
    if {![dict get $wanted held]} {
        lappend out "size: no blend holds every required crossing in its window, so the law holds the corners alone"
    }
    lappend out [built_line $law]
    set head [format "size: %-14s %-26s %7s %7s %7s %7s %7s %7s %7s %7s  %-10s %7s %7s %7s" case pairing least most \
        "law" "cell" "S21 frm" "S21 pre" "mW frm" "mW cnt" marks built "S21" "mW"]
    set named {}
    set other {}
    foreach row $rows {
        set line [string trimright [format "size: %-14s %-26s %7.3f %7.3f %7.3f %7.3f %7.2f %7.2f %7.2f %7.2f  %-10s %7.3f %7.2f %7.2f %s" \
            [expr {[dict get $row name] eq "" ? "-" : [dict get $row name]}] [label [dict get $row pairing]] \
            [expr {[dict get $row least] * 1e3}] [expr {[dict get $row greatest] * 1e3}] \
            [expr {[dict get $row law] * 1e3}] [expr {[dict get $row current] * 1e3}] \
            [dict get $row formula_db] [dict get $row gain_db] [dict get $row formula_mw] [dict get $row power_mw] \
            [expr {[llength [dict get $row marks]] ? [join [dict get $row marks] +] : "-"}] \
            [expr {[dict get $row built] * 1e3}] [dict get $row built_db] [dict get $row built_mw] \
            [join [dict get $row built_marks] +]]]
        if {[dict get $row name] ne ""} {
            lappend named $line
        } else {
            lappend other $line
        }
    }
    lappend out [format "size: windows of cell current in mA (least for S21 by the prediction, most for the counted power with %.0f mW or %d spreads of %.2f%% in hand), the law's current" \
        $::ladder::bias::power_margin $::ladder::bias::mismatch_count [expr {$::ladder::bias::mismatch_spread * 100}]]
    lappend out "size: and the cells' current at it, S21 in dB by the formula (frm) and the prediction (pre), power in mW by the formula"
    lappend out "size: (frm) and counted over every supply (cnt), the law's misses, then the cells' current, S21 and power of the"
    lappend out "size: bias cell as built ([expr {round([dict get $law ptat] * 100)}]% PTAT) and its misses"
    lappend out "size: corners and crossings"
    lappend out $head {*}$named
    lappend out "size: every other pairing"
    lappend out $head {*}$other
    set low [worst $rows gain_db]
    set high [worst $rows power_mw]
    lappend out [format "size: least predicted S21 %.2f dB at %s, greatest counted power %.2f mW at %s" [dict get $low gain_db] \
        [label [dict get $low pairing]] [dict get $high power_mw] [label [dict get $high pairing]]]
    set low [worst $rows built_db]
    set high [worst $rows built_mw]
    set missed 0
    foreach row $rows {
        incr missed [expr {[llength [dict get $row built_marks]] > 0}]
    }
    lappend out [format "size: as built, least predicted S21 %.2f dB at %s, greatest counted power %.2f mW at %s, %d of %d cases marked" \
        [dict get $low built_db] [label [dict get $low pairing]] [dict get $high built_mw] [label [dict get $high pairing]] \
        $missed [llength $rows]]
    return $out
}

package provide ladder::bias 0.1
