# S-parameter curves and figures

# Find the ladder packages also when run as signoff's post script
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require ladder::matrix
package require ladder::wrdata

namespace eval ::ladder::sparam {
    namespace export read_wrdata db rollett s21_mid bandwidth s11_max s22_max k_min \
        group_delay gd_ripple figures csv_text write_csv

    variable version 0.1

    # Bands of the figures in Hz, ends included
    variable mid_band {1e9 10e9}
    variable match_band {1e9 20e9}
    variable stability_band {10e6 60e9}
    variable delay_band {1e9 20e9}

    # Fall of S21 that ends the bandwidth in dB
    variable drop_db 3.0

    # Widen every band by one part in 1e9, so a grid point that was meant to
    # lie on an edge but picked up rounding in a sum of steps is still counted.
    variable edge 1e-9
}

# Read the curves that ngspice wrote with wrdata after an sp analysis
#
# Every testbench must write its curves with these control lines, so the file
# holds a header line of vector names, one frequency column, and a real and an
# imaginary column for each S parameter:
#
#     sp dec 20 10e6 60e9
#     set wr_singlescale
#     set wr_vecnames
#     wrdata s.txt S_1_1 S_2_1 S_1_2 S_2_2
#
# The figures are found here because ngspice 45 crashes on every meas sp with
# when. Note that ngspice writes no file at all when a vector is missing.
# A name such as s21 is taken as the vector S_2_1, and any other name is
# looked up as written.
proc ::ladder::sparam::read_wrdata {path names {least 2}} {
    lassign [::ladder::wrdata::table $path frequency sparam $least] header rows

    # Group the columns of each vector
    set columns [dict create]
    set previous ""
    for {set column 1} {$column < [llength $header]} {incr column} {
        set name [string tolower [lindex $header $column]]
        if {$name eq $previous && [lindex [dict get $columns $name] 1] == 1} {
            dict set columns $name [list [lindex [dict get $columns $name] 0] 2]
        } elseif {[dict exists $columns $name]} {
            error "sparam: $path:1: the vector [lindex $header $column] is written twice"
        } else {
            dict set columns $name [list $column 1]
        }
        set previous $name
    }

    # Find the columns of every wanted vector
    set wanted {}
    foreach name $names {
        if {[regexp {^[sS]([0-9])([0-9])$} $name -> row port]} {
            set vector S_${row}_$port
        } else {
            set vector $name
        }
        if {![dict exists $columns [string tolower $vector]]} {
            error "sparam: $path:1: the header has no vector $vector"
        }
        lassign [dict get $columns [string tolower $vector]] column width
        if {$width != 2} {
            error "sparam: $path:1: the vector $vector is not complex"
        }
        lappend wanted $name $column
    }

    # Gather each vector as {re im}
    set result [dict create freq {}]
    foreach {name column} $wanted {
        dict set result $name {}
    }
    foreach row $rows {
        dict lappend result freq [lindex $row 0]
        foreach {name column} $wanted {
            dict lappend result $name [lrange $row $column [expr {$column + 1}]]
        }
    }
    return $result
}

# Magnitude in dB of {re im} or of a real number
proc ::ladder::sparam::db {value} {
    if {[llength $value] == 1} {
        lappend value 0.0
    }
    set size [::ladder::matrix::abs $value]
    if {$size == 0} {
        error "sparam: the magnitude is zero, so it has no value in dB"
    }
    expr {20 * log10($size)}
}

# Rollett stability factor K
proc ::ladder::sparam::rollett {s11 s12 s21 s22} {
    set loop [::ladder::matrix::abs [::ladder::matrix::mul $s12 $s21]]
    if {$loop == 0} {
        error "sparam: S12 S21 is zero, so Rollett K is undefined"
    }
    set delta [::ladder::matrix::sub [::ladder::matrix::mul $s11 $s22] [::ladder::matrix::mul $s12 $s21]]
    expr {(1 - [::ladder::matrix::abs $s11] ** 2 - [::ladder::matrix::abs $s22] ** 2 + [::ladder::matrix::abs $delta] ** 2) / (2 * $loop)}
}

# Check the curves that a figure needs
# Every number goes through is_number, because string is double would take
# Inf, NaN and hexadecimal, and a single such point could slip past a figure.
proc ::ladder::sparam::check {curves names} {
    if {![dict exists $curves freq]} {
        error "sparam: the curves have no freq"
    }
    set frequencies [dict get $curves freq]
    set points [llength $frequencies]
    if {$points < 2} {
        error "sparam: the curves hold $points frequency points and at least 2 are needed"
    }
    set previous ""
    foreach frequency $frequencies {
        if {![::ladder::wrdata::is_number $frequency]} {
            error "sparam: the frequency $frequency is not a number"
        }
        if {$previous ne "" && $frequency <= $previous} {
            error "sparam: the frequencies do not rise at $frequency after $previous"
        }
        set previous $frequency
    }

    foreach name $names {
        if {![dict exists $curves $name]} {
            error "sparam: the curves have no $name"
        }
        set values [dict get $curves $name]
        if {[llength $values] != $points} {
            error "sparam: $name holds [llength $values] points and freq holds $points"
        }
        foreach value $values {
            if {[llength $value] != 2 || ![::ladder::wrdata::is_number [lindex $value 0]] || ![::ladder::wrdata::is_number [lindex $value 1]]} {
                error "sparam: $name holds $value, which is not a complex {re im}"
            }
        }
    }
}

# Indices of the grid points inside a band
proc ::ladder::sparam::band {curves low high figure} {
    variable edge
    set indices {}
    set index 0
    foreach frequency [dict get $curves freq] {
        if {$frequency >= $low * (1 - $edge) && $frequency <= $high * (1 + $edge)} {
            lappend indices $index
        }
        incr index
    }
    if {[llength $indices] == 0} {
        error [format "sparam: no grid point lies from %g GHz to %g GHz, so %s cannot be found" \
            [expr {$low / 1e9}] [expr {$high / 1e9}] $figure]
    }
    return $indices
}

# Least S21 in the middle band in dB
proc ::ladder::sparam::s21_mid {curves} {
    variable mid_band
    check $curves s21
    set values [dict get $curves s21]
    set least ""
    foreach index [band $curves {*}$mid_band s21_mid] {
        set size [::ladder::matrix::abs [lindex $values $index]]
        if {$least eq "" || $size < $least} {
            set least $size
        }
    }
    db $least
}

# First frequency above the middle band's start where S21 falls 3 dB below s21_mid
proc ::ladder::sparam::bandwidth {curves} {
    variable mid_band
    variable drop_db
    set level [expr {[s21_mid $curves] - $drop_db}]
    set frequencies [dict get $curves freq]
    set values [dict get $curves s21]

    # Walk up from the first grid point of the middle band
    set start [lindex [band $curves {*}$mid_band bandwidth] 0]
    set below [db [lindex $values $start]]
    for {set index [expr {$start + 1}]} {$index < [llength $frequencies]} {incr index} {
        set above $below
        set below [db [lindex $values $index]]
        if {$below <= $level} {

            # Interpolate in dB between the two grid points
            set low [lindex $frequencies $index-1]
            set high [lindex $frequencies $index]
            set crossing [expr {$low + ($above - $level) / ($above - $below) * ($high - $low)}]
            return [dict create ghz [expr {$crossing / 1e9}] beyond 0]
        }
    }
    return [dict create ghz [expr {[lindex $frequencies end] / 1e9}] beyond 1]
}

# Greatest value of a reflection in the match band in dB
proc ::ladder::sparam::peak {curves name} {
    variable match_band
    check $curves $name
    set values [dict get $curves $name]
    set greatest ""
    foreach index [band $curves {*}$match_band ${name}_max] {
        set size [::ladder::matrix::abs [lindex $values $index]]
        if {$greatest eq "" || $size > $greatest} {
            set greatest $size
        }
    }
    db $greatest
}

proc ::ladder::sparam::s11_max {curves} {
    peak $curves s11
}

proc ::ladder::sparam::s22_max {curves} {
    peak $curves s22
}

# Least Rollett K in the stability band
proc ::ladder::sparam::k_min {curves} {
    return [lindex [k_min_at $curves] 0]
}

# Least Rollett K in the stability band and the frequency where it falls
proc ::ladder::sparam::k_min_at {curves} {
    variable stability_band
    check $curves {s11 s12 s21 s22}
    set least ""
    set where ""
    foreach index [band $curves {*}$stability_band k_min] {
        set arguments {}
        foreach name {s11 s12 s21 s22} {
            lappend arguments [lindex [dict get $curves $name] $index]
        }
        set frequency [lindex [dict get $curves freq] $index]
        if {[catch {rollett {*}$arguments} k]} {
            error [format "%s at %g GHz" $k [expr {$frequency / 1e9}]]
        }
        if {$least eq "" || $k < $least} {
            set least $k
            set where $frequency
        }
    }
    return [list $least $where]
}

# Group delay in s between neighbouring grid points from first to last
# The phase is unwrapped by taking each step between points into half a turn
# either way, so the grid must be fine enough that S21 turns by less than
# half a turn from one point to the next.
proc ::ladder::sparam::delays {curves first last} {
    set frequencies [dict get $curves freq]
    set values [dict get $curves s21]
    set turn [expr {2 * acos(-1.0)}]
    set result {}
    set previous ""
    for {set index $first} {$index <= $last} {incr index} {
        lassign [lindex $values $index] re im
        if {$re == 0 && $im == 0} {
            error [format "sparam: S21 is zero at %g GHz, so it has no phase" \
                [expr {[lindex $frequencies $index] / 1e9}]]
        }
        set phase [expr {atan2($im, $re)}]
        if {$previous ne ""} {
            set step [expr {$phase - $previous}]
            set step [expr {$step - $turn * round($step / $turn)}]
            set span [expr {[lindex $frequencies $index] - [lindex $frequencies $index-1]}]
            lappend result [expr {-$step / ($turn * $span)}]
        }
        set previous $phase
    }
    return $result
}

# Group delay of the whole sweep, one value between each pair of points
proc ::ladder::sparam::group_delay {curves} {
    check $curves s21
    set frequencies [dict get $curves freq]
    set middles {}
    foreach low [lrange $frequencies 0 end-1] high [lrange $frequencies 1 end] {
        lappend middles [expr {($low + $high) / 2}]
    }
    dict create freq $middles delay [delays $curves 0 [expr {[llength $frequencies] - 1}]]
}

# Peak-to-peak group delay in the delay band in ps
proc ::ladder::sparam::gd_ripple {curves} {
    variable delay_band
    check $curves s21
    set indices [band $curves {*}$delay_band gd_ripple]

    # Ask for three points, because a single difference has no ripple to measure
    if {[llength $indices] < 3} {
        error [format "sparam: %d grid points lie from %g GHz to %g GHz and gd_ripple needs at least 3" \
            [llength $indices] [expr {[lindex $delay_band 0] / 1e9}] [expr {[lindex $delay_band 1] / 1e9}]]
    }
    set values [delays $curves [lindex $indices 0] [lindex $indices end]]
    set values [lsort -real $values]
    expr {([lindex $values end] - [lindex $values 0]) * 1e12}
}

# Every figure of a sweep
proc ::ladder::sparam::figures {curves} {
    set bandwidth [bandwidth $curves]
    dict create \
        s21_mid_db [s21_mid $curves] \
        bw_3db_ghz [dict get $bandwidth ghz] \
        bw_beyond [dict get $bandwidth beyond] \
        s11_max_db [s11_max $curves] \
        s22_max_db [s22_max $curves] \
        k_min [k_min $curves] \
        gd_ripple_ps [gd_ripple $curves]
}

# CSV text of the curves, a row to a grid point
proc ::ladder::sparam::csv_text {curves} {
    variable version
    check $curves {s11 s12 s21 s22}
    set text "# S-parameter curves written by ladder::sparam $version\n"
    append text "freq_hz,s21_db,s11_db,s22_db,k\n"
    foreach frequency [dict get $curves freq] s11 [dict get $curves s11] s12 [dict get $curves s12] \
            s21 [dict get $curves s21] s22 [dict get $curves s22] {
        if {[catch {list [db $s21] [db $s11] [db $s22] [rollett $s11 $s12 $s21 $s22]} values]} {
            error [format "%s at %g GHz" $values [expr {$frequency / 1e9}]]
        }
        append text [format "%.6g,%.6g,%.6g,%.6g,%.6g\n" $frequency {*}$values]
    }
    return $text
}

# Write the curves as CSV, building every row before the file is opened
proc ::ladder::sparam::write_csv {path curves} {
    if {[catch {csv_text $curves} text]} {
        error "$text, and nothing was written to $path"
    }
    if {[catch {open $path w} file]} {
        error "sparam: $path cannot be written"
    }
    puts -nonewline $file $text
    close $file
    return $path
}

# Join the two sweeps of the bench grid, dropping the low sweep's last
# point, which the high sweep repeats
proc ::ladder::sparam::join_sweeps {low high} {
    set last [lindex [dict get $low freq] end]
    set first [lindex [dict get $high freq] 0]
    if {abs($last - $first) > 1e-6 * $first} {
        error "sparam: the low sweep ends at $last Hz and the high sweep starts at $first Hz"
    }
    set curves [dict create]
    foreach name {freq s11 s21 s12 s22} {
        dict set curves $name [concat [lrange [dict get $low $name] 0 end-1] [dict get $high $name]]
    }
    return $curves
}

# Value in dB of one curve at a grid point
proc ::ladder::sparam::db_at {curves name frequency} {
    check $curves $name
    set index [band $curves $frequency $frequency ${name}_at]
    return [db [lindex [dict get $curves $name] [lindex $index 0]]]
}

# Figures of the amplifier's S-parameter bench from the curves it wrote
# into folder, as lines of name = number
proc ::ladder::sparam::post {folder} {
    set names {s11 s21 s12 s22}
    set curves [join_sweeps [read_wrdata [file join $folder low.txt] $names] \
        [read_wrdata [file join $folder high.txt] $names]]
    set figures [figures $curves]
    set lines {}
    foreach name {s21_mid_db bw_3db_ghz s11_max_db s22_max_db k_min gd_ripple_ps} {
        lappend lines [format "%s = %.6g" $name [dict get $figures $name]]
    }
    lappend lines [format "s11_1ghz_db = %.6g" [db_at $curves s11 1e9]]
    return $lines
}

# Run as signoff's post script of the S-parameter bench
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::ladder::wrdata::post_script sparam ::ladder::sparam::post
}

package provide ladder::sparam 0.1
