# Characterisation tables

package require csv

namespace eval ::ladder::tables {
    namespace export read_table lookup

    # Columns that a lookup interpolates
    variable figures {vgs_v gm_id_per_v gm_us_per_um gds_us_per_um cgg_ff_per_um cdd_ff_per_um cgd_ff_per_um}
    variable keys {l_um vds_v id_ua_per_um}
}

# Read a table into curves of rising current density, one for each length and VDS
proc ::ladder::tables::read_table {path} {
    variable figures
    variable keys
    if {![file readable $path]} {
        error "tables: $path is missing"
    }
    set file [open $path]
    set lines [split [string trim [read $file]] "\n"]
    close $file

    set lines [lsearch -all -inline -not -glob $lines "#*"]
    set header [::csv::split [lindex $lines 0]]
    set index [dict create]
    foreach name [concat $keys $figures] {
        set column [lsearch -exact $header $name]
        if {$column < 0} {
            error "tables: $path has no column $name"
        }
        dict set index $name $column
    }

    set curves [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [::csv::split $line]
        if {[llength $values] != [llength $header]} {
            error "tables: $path row $number has [llength $values] values, not [llength $header]"
        }
        set row [dict create]
        dict for {name column} $index {
            set value [lindex $values $column]
            if {![string is double -strict $value]} {
                error "tables: $path row $number: $name '$value' is not a number"
            }
            dict set row $name $value
        }
        if {!([dict get $row id_ua_per_um] > 0)} {
            error "tables: $path row $number: the current density must be above zero"
        }
        dict lappend curves [list [dict get $row l_um] [dict get $row vds_v]] $row
    }
    if {[dict size $curves] == 0} {
        error "tables: $path holds no rows"
    }

    # Sort each curve by density, which must rise strictly
    dict for {key rows} $curves {
        set sorted [lsort -command [list apply {{a b} {
            expr {[dict get $a id_ua_per_um] < [dict get $b id_ua_per_um] ? -1 :
                  [dict get $a id_ua_per_um] > [dict get $b id_ua_per_um] ? 1 : 0}
        }}] $rows]
        foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
            if {[dict get $a id_ua_per_um] == [dict get $b id_ua_per_um]} {
                error "tables: $path has two rows of density [dict get $a id_ua_per_um] at L and VDS $key"
            }
        }
        dict set curves $key $sorted
    }
    set lengths [lsort -real -unique [lmap key [dict keys $curves] {lindex $key 0}]]
    set drains [lsort -real -unique [lmap key [dict keys $curves] {lindex $key 1}]]
    foreach length $lengths {
        foreach drain $drains {
            if {![dict exists $curves [list $length $drain]]} {
                error "tables: $path has no rows at L $length and VDS $drain"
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
        if {![string is double -strict $value]} {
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
