# Tests of the sizing step across stage counts and targets

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::check
package require ladder::predict
package require ladder::netlist
package require ladder::sparam
namespace import ::ladder::matrix::*

set tables [file join $root tables]
set cases [file join $root tests cases sweep]

# Run the sizings two at a time, because each takes up to a minute and CI has two cores
proc start {name} {
    global cases pipes began shared
    set command [sizing_command [file join $cases $name.spec] $shared($name)]
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $name $pipe]
    set began($name) [clock milliseconds]
    incr pipes
}

# Gather the output of one sizing, keep it for the other suites, and start the next when it ends
proc collect {name pipe} {
    global output code queue pipes began shared
    append output($name) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set code($name) [catch {close $pipe} message options]
    keep_sizing $shared($name) $output($name) $options
    incr pipes -1
    puts [format "sweep.test: %s %s in %.0f s" $name [expr {$code($name) ? "stopped" : "sized"}] \
        [expr {([clock milliseconds] - $began($name)) / 1000.0}]]
    if {[llength $queue] > 0} {
        set queue [lassign $queue next]
        start $next
    }
}

# Sizes file of a case
proc sizes_path {name} {
    global shared
    file join $shared($name) dist_amp.tcl
}

# Outcome of a case, sized or the last line that the step printed
proc outcome {name} {
    global output code
    if {!$code($name)} {
        return sized
    }
    return [lindex [split [string trim $output($name)] "\n"] end]
}

# Cases, slowest first so that the two runs end together
set names {
    stages8_10ghz stages8_20ghz stages7_20ghz stages6_20ghz stages5_20ghz stages4_20ghz
    stages2_10ghz stages3_20ghz stages2_20ghz
}
foreach name $names {
    if {![file exists [file join $cases $name.spec]]} {
        error "sweep.test: [file join $cases $name.spec] is missing"
    }
}

# Take the sizings that another suite ran on the same inputs
set suite_began [clock milliseconds]
set queue {}
foreach name $names {
    set shared($name) [sizing_folder [file join $cases $name.spec]]
    set kept [kept_sizing $shared($name)]
    if {$kept eq ""} {
        lappend queue $name
        continue
    }
    lassign $kept code($name) output($name)
    puts "sweep.test: $name taken from the shared sizing in $shared($name)"
}
puts "sweep.test: sizing [llength $queue] specifications, two at a time"
set pipes 0
foreach first [lrange $queue 0 1] {
    set queue [lrange $queue 1 end]
    start $first
}
while {$pipes > 0} {
    vwait pipes
}
puts [format "sweep.test: every sizing ended after %.0f s" [expr {([clock milliseconds] - $suite_began) / 1000.0}]]

# Stage counts at the committed targets

foreach {stages outcome} {
    2   {size: no M1 in *206 fF*77.6 mS*}
    3   {size: no blend of PTAT and flat current holds tt, slow_hot and fast_cold in their windows}
    4   sized
    5   sized
    6   sized
    7   sized
    8   sized
} {
    test stages-$stages "$stages stages at 20 GHz: $outcome" -body {
        outcome stages${stages}_20ghz
    } -match glob -result $outcome
}

# A sized case holds K and the bandwidth at every corner, and its sizes read back
foreach stages {4 5 6 7 8} {
    test stages-$stages-rows "$stages stages at 20 GHz hold K of 1.2 and 20 GHz at every corner" -body {
        set sizes [::ladder::check::read_sizes [sizes_path stages${stages}_20ghz]]
        set held {}
        dict for {corner figures} [dict get $sizes coupling corners] {
            lappend held [expr {[dict get $figures k_least] >= 1.2 && [dict get $figures bw_3db_ghz] >= 20}]
        }
        list [dict get $sizes spec stages] $held
    } -result [list $stages {1 1 1}]
}

# The two cases that once stopped on a fault of the tool

test stages2-10ghz {2 stages at 10 GHz size} -body {
    outcome stages2_10ghz
} -result sized

test stages2-10ghz-apart {2 stages at 10 GHz place the pairs apart, and no sense holds K there} -body {
    outcome stages2_10ghz
} -match regexp -result {^size: no coupling holds K of 1\.2 and the bandwidth at every corner \(k -0\.00([0-4]\d|50): K .*; k \+0\.00([0-4]\d|50): K .*\)$}

test stages8-10ghz {8 stages at 10 GHz size} -body {
    outcome stages8_10ghz
} -result sized

test stages8-10ghz-windows {8 stages at 10 GHz take M1 from the prediction, and the windows of the three corners hold the law} -body {
    set sizes [::ladder::check::read_sizes [sizes_path stages8_10ghz]]
    set held [dict create]
    foreach row [dict get $sizes bias rows] {
        if {[dict get $row name] in {tt slow_hot fast_cold}} {
            puts [format "sweep.test: 8 stages at 10 GHz, %s window %.3f mA to %.3f mA, law's cells %.3f mA" \
                [dict get $row name] [expr {[dict get $row least] * 1e3}] [expr {[dict get $row greatest] * 1e3}] \
                [expr {[dict get $row current] * 1e3}]]
            dict set held [dict get $row name] [expr {[dict get $row least] <= [dict get $row current]
                && [dict get $row current] <= [dict get $row greatest]}]
        }
    }
    list [expr {[dict get $sizes m1 ng] < [dict get $sizes targets formula_m1 ng]}] \
        [lmap corner {tt slow_hot fast_cold} {expr {[dict exists $held $corner] ? [dict get $held $corner] : "missing"}}]
} -result {1 {1 1 1}}

# Compare S12 far above the band with ngspice on the ideal-line netlist
# The chain's S12 lies 0.5 GHz from a null at 29.5 GHz, where the model's
# small differences from the tables move the null, so 45 GHz is taken.
test stages8-10ghz-s12 {8 stages at 10 GHz give ngspice's S12 at 45 GHz and fast_cold within 25%} -body {
    set sizes [::ladder::check::read_sizes [sizes_path stages8_10ghz]]
    set folder [file join [temporaryDirectory] far]
    file mkdir $folder
    set control {"sp lin 3 44e9 46e9" "set wr_singlescale" "set wr_vecnames" "wrdata s.txt S_1_1 S_2_1 S_1_2 S_2_2"}
    set file [open [file join $folder deck.sp] w]
    puts $file [::ladder::netlist::ideal $sizes $tables fast_cold \
        [dict create lm 1 k [dict get $sizes coupling k_model] control $control]]
    close $file
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    puts "sweep.test: running the 8-stage ideal-line netlist through ngspice"
    exec sh -c "cd '$folder' && PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1"
    set simulated [::ladder::sparam::read_wrdata [file join $folder s.txt] {s11 s21 s12 s22}]
    set predicted [::ladder::predict::sweep [::ladder::predict::line_values $sizes [dict get $sizes budgets fast_cold temperature]] \
        [::ladder::predict::cell_values $sizes $tables fast_cold] [dict get $simulated freq]]
    set spice [abs [lindex [dict get $simulated s12] 1]]
    set chain [abs [lindex [dict get $predicted s12] 1]]
    puts [format "sweep.test: S12 at %g GHz %.4e by ngspice and %.4e by the chain" \
        [expr {[lindex [dict get $simulated freq] 1] / 1e9}] $spice $chain]
    near $chain $spice 0.25
} -cleanup {
    file delete -force [file join [temporaryDirectory] far]
} -result ok

# Shared sizings

test shared-folder {a specification gives the same shared folder again, and another once one value changes} -body {
    set path [file join [temporaryDirectory] shared.spec]
    file copy -force [file join $cases stages4_20ghz.spec] $path
    set first [sizing_folder $path]
    set again [sizing_folder $path]
    set text [read_text $path]
    regsub -line {^bandwidth_ghz\s+\S+} $text "bandwidth_ghz 21" text
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    list [expr {$again eq $first}] [expr {[sizing_folder $path] ne $first}]
} -result {1 1}

test shared-kept {a sizing that a signal ended is not kept, and one that exited is kept with its code} -body {
    set folder [file join [temporaryDirectory] kept]
    keep_sizing $folder "size: started\n" {-code 1 -errorcode {CHILDKILLED 123 SIGKILL {killed}}}
    set killed [kept_sizing $folder]
    keep_sizing $folder "size: stopped\n" {-code 1 -errorcode {CHILDSTATUS 123 1}}
    list $killed [kept_sizing $folder]
} -result [list {} [list 1 "size: stopped\n"]]

test shared-garbled {a kept code without the printed output fails} -body {
    file delete [file join [temporaryDirectory] kept printed.txt]
    kept_sizing [file join [temporaryDirectory] kept]
} -returnCodes error -match glob -result {couldn't open *printed.txt*}

puts [format "sweep.test: %.0f s in all" [expr {([clock milliseconds] - $suite_began) / 1000.0}]]
finish
