# Crossings of the enable driver: level shifter and wake

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require ladder::bench
package require ladder::wake
package require ladder::files

set out [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build crossings_driver]}]
if {![info exists env(PDK_ROOT)]} {
    puts stderr "driver crossings: PDK_ROOT is not set"
    exit 2
}

# Cases: the three corners, split_supplies both ways and the two high
# crossings, each as a corner of the sizing or a setting of its own
set cases {
    tt             {}
    slow_hot       {}
    fast_cold      {}
    split_vdd_high {section mos_tt temperature 27 rppd typ hbt typ supply 0.9 vdd_supply 1.1}
    split_vdd_low  {section mos_tt temperature 27 rppd typ hbt typ supply 1.1 vdd_supply 0.9}
    slow_cold_high {}
    slow_hot_high  {}
}
set shifter_figures {power_up_gate_share power_up_hold_share power_up_vdl_mv power_up_vdd_feed_ua
    enable_hold_ns enable_gate_ns enable_vdl_ns disable_gate_ns disable_hold_ns}
set wake_figures {m1_vgs_max_v m1_vds_max_v m2_vgs_max_v m2_vds_max_v m2_vgd_max_v}

# Read name = number figures from a log, each of the names wanted
proc read_figures {log names where} {
    set found [dict create]
    foreach name $names {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "driver crossings: no figure $name in $where"
        }
        dict set found $name $value
    }
    return $found
}

# Run one case's two benches
proc run_case {name setting} {
    global root out shifter_figures wake_figures
    set options [expr {[llength $setting] ? [list -setting $setting] : {}}]
    set figures [dict create]
    set folder [file join $out $name level_shifter]
    set log [::ladder::bench::run $root level_shifter.sp $name $folder {*}$options]
    set figures [dict merge $figures [read_figures $log $shifter_figures [file join $folder run.log]]]
    set folder [file join $out $name wake]
    set log [::ladder::bench::run $root wake.sp $name $folder {*}$options]
    set figures [dict merge $figures [read_figures $log $wake_figures [file join $folder run.log]]]
    foreach line [::ladder::wake::post $folder] {
        lassign $line key equals value
        dict set figures $key $value
    }
    return $figures
}

# Run the cases two at a time, each in a process of its own
set script [file normalize [info script]]
if {[llength $argv] == 3 && [lindex $argv 1] eq "-case"} {
    set name [lindex $argv 2]
    set figures [run_case $name [dict get $cases $name]]
    ::ladder::files::write_text [file join $out $name figures] "$figures\n"
    exit 0
}
file mkdir $out
set pending [dict keys $cases]
set running {}
while {[llength $pending] || [llength $running]} {
    while {[llength $running] < 2 && [llength $pending]} {
        set pending [lassign $pending name]
        puts "driver crossings: $name started"
        lappend running [list $name [open "|tclsh $script $out -case $name 2>@1" r]]
    }
    set channel [lindex $running 0 1]
    set name [lindex $running 0 0]
    set text [read $channel]
    if {[catch {close $channel} message]} {
        puts stderr "driver crossings: $name failed:\n$text$message"
        exit 1
    }
    puts "driver crossings: $name done"
    set running [lrange $running 1 end]
}

# Print one line a case
set lines [list [format "%-15s %6s %6s %6s %6s %7s %7s %7s %7s %7s %7s %7s %7s" case gate hold vdl feed en_hold en_gate en_vdl \
    wake settled sleep50 m2_vds m2_vgs]]
foreach name [dict keys $cases] {
    set file [open [file join $out $name figures]]
    set figures [read $file]
    close $file
    lappend lines [format "%-15s %6.3f %6.3f %6.1f %6.1f %7.2f %7.2f %7.2f %7.1f %7.1f %7.1f %7.4f %7.4f" $name \
        [dict get $figures power_up_gate_share] [dict get $figures power_up_hold_share] [dict get $figures power_up_vdl_mv] \
        [dict get $figures power_up_vdd_feed_ua] [dict get $figures enable_hold_ns] [dict get $figures enable_gate_ns] \
        [dict get $figures enable_vdl_ns] [dict get $figures wake_ns] [dict get $figures wake_settled_ns] \
        [dict get $figures wake_sleep50_ns] [dict get $figures m2_vds_max_v] [dict get $figures m2_vgs_max_v]]
}
::ladder::files::write_text [file join $out results.txt] "[join $lines \n]\n"
puts [join $lines "\n"]
