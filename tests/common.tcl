# Shared set-up of the tcltest suites

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

# Print each result as it comes, also into a pipe
fconfigure stdout -buffering line

if {![info exists ::env(PYTHON_EXE)]} {
    set ::env(PYTHON_EXE) python3
}
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

# Keep each suite's files under build/
set scratch [file join $root build tests [file rootname [file tail $argv0]]]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch
package require ladder::inductor

# Read the suite's listed misses
proc read_misses {path suite} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(.+)$} $line -> listed name reason]} {
            error "$path: cannot read '$line', expected a suite, a test and a reason"
        }
        if {$listed eq $suite} {
            dict set misses $name $reason
        }
    }
    close $file
    return $misses
}
if {![info exists ::env(MISSES)]} {
    set ::env(MISSES) [file join $root tests misses]
}
set misses [read_misses $::env(MISSES) [file tail $argv0]]
set missed 0

# Count a listed case that fails as a miss, and a listed case that passes as a failure
rename test {}
proc test {name args} {
    global misses missed
    if {![dict exists $misses $name]} {
        return [uplevel 1 [list ::tcltest::test $name {*}$args]]
    }
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        incr ::tcltest::numTests(Failed) -1
        incr missed
        puts "MISS $name (listed: [dict get $misses $name])"
    } else {
        incr ::tcltest::numTests(Failed)
        puts "==== $name passes but is listed in tests/misses; remove its line"
    }
}

# Print the tally that tests/run adds up, then leave
proc finish {} {
    global missed
    set passed $::tcltest::numTests(Passed)
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    puts "$passed passed, $failed failed, $missed listed misses"
    exit [expr {$failed > 0}]
}

# Compare two numbers within a relative tolerance
proc near {found wanted tolerance} {
    if {abs($found - $wanted) <= $tolerance * abs($wanted)} {
        return ok
    }
    return "found $found, wanted $wanted within [expr {$tolerance * 100}]%"
}
