# Bias DC records at every case

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ladder::biasrecords
if {[catch {::ladder::biasrecords::main $root $argv} message]} {
    puts stderr $message
    exit 1
}
