# Characterisation tables

package require csv

namespace eval ::ladder::tables {
    namespace export read_table lookup

    # Columns that a lookup interpolates
    variable figures {vgs_v gm_id_per_v gm_us_per_um gds_us_per_um cgg_ff_per_um cdd_ff_per_um cgd_ff_per_um cdg_ff_per_um}
    variable keys {l_um vds_v id_ua_per_um}
}

# Whether a value is a number
# Tcl takes NaN for a double, and a NaN passes every range check, so it is
# refused here.
proc ::ladder::tables::is_number {value} {
    expr {[string is double -strict $value] && $value == $value}
}

# Read a table into curves of rising current density, one for each length and VDS
proc ::ladder::tables::read_table {path} {
    variable figures
    variable keys
    if {![file readable $path]} {
        error "tables: $path is missing"
    }
    set file [open $path]
    set lines [split [read $file] "\n"]
    close $file
    if {[llength $lines] > 1 && [lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    # Find the header and the rows
    # Comment and blank lines are skipped but still counted, so that every
    # error names the line as an editor shows it.
    set header_line 0
    set data {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        if {$header_line == 0} {
            set header_line $number
            set header [::csv::split $line]
        } else {
            lappend data $number $line
        }
    }
    if {$header_line == 0} {
        error "$path:[expr {max($number, 1)}]: the table ends before its header"
    }

    # Locate the columns
    set index [dict create]
    foreach name [concat $keys $figures] {
        set column [lsearch -exact $header $name]
        if {$column < 0} {
            error "$path:$header_line: the header has no column $name"
        }
        dict set index $name $column
    }

    # Check each row and file it under its length and VDS
    set curves [dict create]
    set first_length [dict create]
    set first_drain [dict create]
    foreach {number line} $data {
        set values [::csv::split $line]
        if {[llength $values] != [llength $header]} {
            error "$path:$number: the row has [llength $values] values, not [llength $header]"
        }
        set row [dict create]
        dict for {name column} $index {
            set value [lindex $values $column]
            if {![is_number $value]} {
                error "$path:$number: $name '$value' is not a number"
            }
            dict set row $name $value
        }
        if {!([dict get $row id_ua_per_um] > 0)} {
            error "$path:$number: the current density must be above zero"
        }
        set length [dict get $row l_um]
        set drain [dict get $row vds_v]
        if {![dict exists $first_length $length]} {
            dict set first_length $length $number
        }
        if {![dict exists $first_drain $drain]} {
            dict set first_drain $drain $number
        }
        dict lappend curves [list $length $drain] [list $number $row]
    }
    if {[dict size $curves] == 0} {
        error "$path:$header_line: the table holds no rows after its header"
    }

    # Sort each curve by density, which must rise strictly
    # lsort is stable, so of two rows of one density the later one in the file
    # comes second and is the one named.
    dict for {key entries} $curves {
        set sorted [lsort -command [list apply {{a b} {
            set da [dict get [lindex $a 1] id_ua_per_um]
            set db [dict get [lindex $b 1] id_ua_per_um]
            expr {$da < $db ? -1 : $da > $db ? 1 : 0}
        }}] $entries]
        foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
            set density [dict get [lindex $a 1] id_ua_per_um]
            if {$density == [dict get [lindex $b 1] id_ua_per_um]} {
                error "$path:[lindex $b 0]: density $density at L and VDS $key repeats line [lindex $a 0]"
            }
        }
        dict set curves $key [lmap entry $sorted {lindex $entry 1}]
    }

    # Check that the rows fill the grid of lengths and VDS
    set lengths [lsort -real -unique [lmap key [dict keys $curves] {lindex $key 0}]]
    set drains [lsort -real -unique [lmap key [dict keys $curves] {lindex $key 1}]]
    foreach length $lengths {
        foreach drain $drains {
            if {![dict exists $curves [list $length $drain]]} {
                error "$path:[dict get $first_length $length]: L $length has no rows at VDS $drain, which line [dict get $first_drain $drain] holds"
            }
        }
    }
    return [dict create path $path curves $curves lengths $lengths drains $drains]
}

# Neighbours of a value on a sorted grid, with the weight of the upper one
proc ::ladder::tables::bracket {grid value name} {
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$value < $low || $value > $high} {
        error "tables: $name $value is outside the table ($low to $high)"
    }
    foreach a [lrange $grid 0 end-1] b [lrange $grid 1 end] {
        if {$value >= $a && $value <= $b} {
            return [list $a $b [expr {double($value - $a) / ($b - $a)}]]
        }
    }
    return [list $value $value 0.0]
}

# Figures of one curve at a current density, linear in its logarithm
proc ::ladder::tables::along {rows density where} {
    variable figures
    set low [dict get [lindex $rows 0] id_ua_per_um]
    set high [dict get [lindex $rows end] id_ua_per_um]
    if {$density < $low || $density > $high} {
        error "tables: density $density uA/um is outside the table at $where ($low to $high)"
    }
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        set da [dict get $a id_ua_per_um]
        set db [dict get $b id_ua_per_um]
        if {$density >= $da && $density <= $db} {
            set weight [expr {log($density / $da) / log($db / $da)}]
            set found [dict create]
            foreach name $figures {
                dict set found $name [expr {(1 - $weight) * [dict get $a $name] + $weight * [dict get $b $name]}]
            }
            return $found
        }
    }
    return [dict filter [lindex $rows 0] script {name value} {expr {$name in $figures}}]
}

# Figures at a current density, length and VDS
proc ::ladder::tables::lookup {table length drain density} {
    variable figures
    foreach {name value} [list L $length VDS $drain density $density] {
        if {![is_number $value]} {
            error "tables: $name '$value' is not a number"
        }
    }
    lassign [bracket [dict get $table lengths] $length L] l1 l2 wl
    lassign [bracket [dict get $table drains] $drain VDS] v1 v2 wv

    set found [dict create]
    foreach name $figures {
        dict set found $name 0.0
    }
    foreach {length_point length_weight} [list $l1 [expr {1 - $wl}] $l2 $wl] {
        foreach {drain_point drain_weight} [list $v1 [expr {1 - $wv}] $v2 $wv] {
            set weight [expr {$length_weight * $drain_weight}]
            if {$weight == 0} {
                continue
            }
            set rows [dict get $table curves [list $length_point $drain_point]]
            set point [along $rows $density "L $length_point, VDS $drain_point"]
            foreach name $figures {
                dict set found $name [expr {[dict get $found $name] + $weight * [dict get $point $name]}]
            }
        }
    }
    return $found
}

package provide ladder::tables 0.1
