# Shared set-up of the tcltest suites

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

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

# Print the tally that tests/run adds up, then leave
proc finish {} {
    set passed $::tcltest::numTests(Passed)
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# Compare two numbers within a relative tolerance
proc near {found wanted tolerance} {
    if {abs($found - $wanted) <= $tolerance * abs($wanted)} {
        return ok
    }
    return "found $found, wanted $wanted within [expr {$tolerance * 100}]%"
}
