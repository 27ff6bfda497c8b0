# Specification reader

namespace eval ::ladder::spec {
    namespace export read_spec

    # Every key with its range and whether it must be whole
    variable keys {
        stages          {2 8 whole}
        bandwidth_ghz   {1 60 any}
        s21_mid_db      {0 30 any}
        z0_ohm          {25 100 any}
        vdrain_v        {1.5 3.3 any}
        vdd_v           {1.0 1.5 any}
        power_mw        {1 500 any}
        wake_ns         {1 1000 any}
    }
}

# Read a specification file into a dictionary
# The file is read as data, a key and a value to a line, with comments after #.
proc ::ladder::spec::read_spec {path} {
    variable keys
    if {![file readable $path]} {
        error "$path: cannot be read"
    }
    set file [open $path]
    set lines [split [read $file] "\n"]
    close $file

    set spec [dict create]
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [lindex [split $line #] 0]]
        if {$text eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $text]
        if {[llength $words] != 2} {
            error "$path:$number: expected a key and one value, got '$text'"
        }
        lassign $words key value
        if {![dict exists $keys $key]} {
            error "$path:$number: unknown key $key"
        }
        if {[dict exists $spec $key]} {
            error "$path:$number: $key is given twice"
        }

        # Take plain decimals only, because Tcl reads 010 as octal and 0x4 as hexadecimal
        if {![regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?$} $value]} {
            error "$path:$number: $key = $value is not a plain decimal number"
        }
        lassign [dict get $keys $key] low high kind
        if {$kind eq "whole" && [string first . $value] >= 0} {
            error "$path:$number: $key = $value is not a whole number"
        }
        if {$value < $low || $value > $high} {
            if {$key eq "stages"} {
                error "$path:$number: stages = $value is not supported, the tool sizes $low to $high stages"
            }
            error "$path:$number: $key = $value is outside $low to $high"
        }
        dict set spec $key $value
    }

    if {[dict size $spec] == 0} {
        error "$path: the file holds no keys"
    }
    foreach key [dict keys $keys] {
        if {![dict exists $spec $key]} {
            error "$path: $key is missing"
        }
    }
    return $spec
}

package provide ladder::spec 0.1
