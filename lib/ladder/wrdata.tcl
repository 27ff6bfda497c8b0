# Real wrdata files

namespace eval ::ladder::wrdata {
    namespace export read_real is_number
}

# Test for a finite decimal number
# string is double would take Inf, NaN and hexadecimal, so a word must match
# the plain decimal form.
proc ::ladder::wrdata::is_number {word} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
        return 0
    }
    expr {abs(double($word)) < Inf}
}

# Header and rows of a file that ngspice wrote with wrdata
# The deck must set wr_singlescale and wr_vecnames before wrdata, so that the
# file holds a header of names and the scale in the first column. Every row
# is checked to be numbers, as many as the header names, with the scale
# rising, and there must be at least least rows. Errors begin with prefix,
# so that each reader names itself. The result is {header rows}, each row a
# list of doubles.
proc ::ladder::wrdata::table {path scale prefix {least 2}} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$prefix: $path cannot be read"
    }
    set file [open $path]
    set text [read $file]
    close $file
    if {[string trim $text] eq ""} {
        error "$prefix: $path:1: the file is empty"
    }
    set lines [split [string trimright $text] "\n"]

    # Check the header
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[is_number [lindex $header 0]]} {
        error "$prefix: $path:1: there is no header line, so wr_vecnames was not set"
    }
    if {[string tolower [lindex $header 0]] ne $scale} {
        error "$prefix: $path:1: the first column is [lindex $header 0], not $scale"
    }
    foreach name [lrange $header 1 end] {
        if {[string tolower $name] eq $scale} {
            error "$prefix: $path:1: $scale is repeated, so wr_singlescale was not set"
        }
    }

    # Read the rows
    set rows {}
    set count [llength $header]
    set number 1
    set previous ""
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            error "$prefix: $path:$number: a blank line lies inside the data"
        }
        if {[llength $words] != $count} {
            error "$prefix: $path:$number: the row has [llength $words] columns and the header has $count"
        }
        set row {}
        foreach word $words name $header {
            if {![is_number $word]} {
                error "$prefix: $path:$number: $word in the column $name is not a number"
            }
            lappend row [expr {double($word)}]
        }
        set value [lindex $row 0]
        if {$previous ne "" && $value <= $previous} {
            error "$prefix: $path:$number: the $scale $value does not rise above $previous"
        }
        set previous $value
        lappend rows $row
    }
    if {[llength $rows] < $least} {
        error "$prefix: $path:$number: the file has too few rows ([llength $rows]) and at least $least are needed"
    }
    return [list $header $rows]
}

# Read the real vectors that ngspice wrote with wrdata
# The result is a dict of the scale and each wanted vector, each a list of
# numbers.
proc ::ladder::wrdata::read_real {path scale names} {
    lassign [table $path $scale wrdata] header rows

    # Find the column of every wanted vector
    set seen {}
    foreach name [lrange $header 1 end] {
        set name [string tolower $name]
        if {$name in $seen} {
            error "wrdata: $path:1: the vector $name is written twice, so it is complex or repeated"
        }
        lappend seen $name
    }
    set wanted {}
    foreach name $names {
        set column [lsearch -exact $seen [string tolower $name]]
        if {$column < 0} {
            error "wrdata: $path:1: the header has no vector $name"
        }
        lappend wanted $name [expr {$column + 1}]
    }

    # Gather each column
    set result [dict create $scale {}]
    foreach {name column} $wanted {
        dict set result $name {}
    }
    foreach row $rows {
        dict lappend result $scale [lindex $row 0]
        foreach {name column} $wanted {
            dict lappend result $name [lindex $row $column]
        }
    }
    return $result
}

# Run a post script of signoff: print the figures that command gives for
# the run's folder, or say why not and exit non-zero
proc ::ladder::wrdata::post_script {name command} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "$name: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {{*}$command $::env(SIGNOFF_DIR)} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines "\n"]
}

package provide ladder::wrdata 0.1
