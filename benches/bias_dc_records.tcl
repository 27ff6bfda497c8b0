# Bias DC records at every case

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ladder::biasrecords

# Print each case as it ends, also into a pipe
fconfigure stdout -buffering line

if {[catch {::ladder::biasrecords::main $root $argv} message]} {
    puts stderr $message
    exit 1
}
