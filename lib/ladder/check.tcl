# Invariant check of a sized design

package require cmdline

namespace eval ::ladder::check {
    namespace export read_sizes read_records judge main

    # Find the project root from this file, never from the current folder
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Limits of the invariants
    variable z0_tolerance 0.10
    variable phase_tolerance 0.05
    variable fc_ratio 1.5

    # Oxide ratings and junction breakdown of each device kind in V
    # The process specification gives 12 V for the source and drain junctions
    # of every MOS kind, as a typical value.
    variable ratings {
        sg13_lv_nmos {oxide 1.32 junction 12.0}
        sg13_lv_pmos {oxide 1.32 junction 12.0}
        sg13_hv_nmos {oxide 3.63 junction 12.0}
        sg13_hv_pmos {oxide 3.63 junction 12.0}
    }

    # Current of rppd in A per um of width and per contact at each end
    variable rppd_density 1.2e-3
    variable contact_current 0.3e-3
}

# Test for a finite decimal number
# string is double would also take 0x1, nan and inf, which no writer of sizes
# or records means as a value.
proc ::ladder::check::is_number {word} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
        return 0
    }
    expr {abs(double($word)) < Inf}
}

# Read a sizes file as data, one key and value to a line
proc ::ladder::check::read_sizes {path} {
    if {![file readable $path]} {
        error "check: $path cannot be read"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set body [join [lsearch -all -inline -not -glob [split $text "\n"] "#*"] "\n"]
    if {[catch {dict size $body} count] || $count == 0} {
        error "check: $path is not a dictionary of sizes"
    }
    foreach key {spec sections} {
        if {![dict exists $body $key]} {
            error "check: $path has no $key"
        }
    }
    return $body
}

# Read an operating-point record, a MOS device to a line
# A line reads: mos NAME MODEL vgs=V vgd=V vds=V vdb=V vsb=V
proc ::ladder::check::read_records {path} {
    variable ratings
    if {![file readable $path]} {
        error "check: $path cannot be read"
    }
    set file [open $path]
    set lines [split [read $file] "\n"]
    close $file
    set records {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match "#*" [lindex $words 0]]} {
            continue
        }
        if {[lindex $words 0] eq "res" && [llength $words] == 6} {
            lappend records [read_resistor $path $number $words]
            continue
        }
        if {[lindex $words 0] ne "mos" || [llength $words] != 8} {
            error "check: $path:$number: not a MOS or resistor record: $line"
        }
        lassign $words kind name model
        if {![dict exists $ratings $model]} {
            error "check: $path:$number: no rating for the model $model"
        }
        set record [dict create kind mos name $name model $model]
        foreach word [lrange $words 3 end] {
            if {![regexp {^(vgs|vgd|vds|vdb|vsb)=(\S+)$} $word -> key value] || ![is_number $value]} {
                error "check: $path:$number: cannot read $word"
            }
            dict set record $key $value
        }
        if {[dict size $record] != 8} {
            error "check: $path:$number: a voltage is given twice or missing"
        }
        lappend records $record
    }
    if {[llength $records] == 0} {
        error "check: $path holds no record"
    }
    return $records
}

# One resistor record, res NAME rppd w=UM i=A contacts=N
# The current is the one through the resistor and contacts are those of one
# end, where the whole current passes.
proc ::ladder::check::read_resistor {path number words} {
    lassign $words kind name model
    if {$model ne "rppd"} {
        error "check: $path:$number: no current limit for the resistor model $model"
    }
    set record [dict create kind res name $name model $model]
    foreach word [lrange $words 3 end] {
        if {![regexp {^(w|i|contacts)=(\S+)$} $word -> key value] || ![is_number $value]} {
            error "check: $path:$number: cannot read $word"
        }
        dict set record $key $value
    }
    if {[dict size $record] != 6} {
        error "check: $path:$number: a value is given twice or missing"
    }
    if {[dict get $record w] <= 0 || [dict get $record contacts] < 1 || [dict get $record contacts] != round([dict get $record contacts])} {
        error "check: $path:$number: a width of [dict get $record w] um and [dict get $record contacts] contacts cannot carry a current"
    }
    return $record
}

# Line impedance of every section against Z0
proc ::ladder::check::judge_z0 {sizes} {
    variable z0_tolerance
    set z0 [dict get $sizes spec z0_ohm]
    set worst ""
    foreach section [dict get $sizes sections] {
        set gate [expr {sqrt([dict get $section lg_ph] * 1e-12 / ([dict get $section cg_ff] * 1e-15))}]
        set drain [expr {sqrt([dict get $section ld_ph] * 1e-12 / ([dict get $section cd_ff] * 1e-15))}]
        set off [expr {max(abs($gate - $z0), abs($drain - $z0)) / $z0}]
        if {$worst eq "" || $off > [lindex $worst 0]} {
            set worst [list $off [dict get $section name] $gate $drain]
        }
    }
    lassign $worst off name gate drain
    set verdict [expr {$off <= $z0_tolerance ? "PASS" : "FAIL"}]
    return [list $verdict [format "z0: worst %s, gate %.2f ohm and drain %.2f ohm, %.1f%% off %g ohm (limit %g%%)" \
        $name $gate $drain [expr {$off * 100}] $z0 [expr {$z0_tolerance * 100}]]]
}

# Phase per section of the two lines
proc ::ladder::check::judge_phase {sizes} {
    variable phase_tolerance
    set worst ""
    foreach section [dict get $sizes sections] {
        set gate [expr {sqrt([dict get $section lg_ph] * [dict get $section cg_ff])}]
        set drain [expr {sqrt([dict get $section ld_ph] * [dict get $section cd_ff])}]
        set off [expr {abs($gate / $drain - 1)}]
        if {$worst eq "" || $off > [lindex $worst 0]} {
            set worst [list $off [dict get $section name]]
        }
    }
    lassign $worst off name
    set verdict [expr {$off <= $phase_tolerance ? "PASS" : "FAIL"}]
    return [list $verdict [format "phase: worst %s, gate and drain phase %.1f%% apart (limit %g%%)" \
        $name [expr {$off * 100}] [expr {$phase_tolerance * 100}]]]
}

# Cutoff of every gate section against the target bandwidth
proc ::ladder::check::judge_fc {sizes} {
    variable fc_ratio
    set bandwidth [dict get $sizes spec bandwidth_ghz]
    set worst ""
    foreach section [dict get $sizes sections] {
        set fc [expr {1 / (acos(-1.0) * sqrt([dict get $section lg_ph] * 1e-12 * [dict get $section cg_ff] * 1e-15)) / 1e9}]
        if {$worst eq "" || $fc < [lindex $worst 0]} {
            set worst [list $fc [dict get $section name]]
        }
    }
    lassign $worst fc name
    set ratio [expr {$fc / $bandwidth}]
    set verdict [expr {$ratio >= $fc_ratio ? "PASS" : "FAIL"}]
    return [list $verdict [format "fc: worst %s, %.2f GHz, %.3f times the %g GHz bandwidth (limit %g)" \
        $name $fc $ratio $bandwidth $fc_ratio]]
}

# Voltages of every MOS device against its ratings
proc ::ladder::check::judge_voltages {records} {
    variable ratings
    set records [lsearch -all -inline -index 1 $records mos]
    if {[llength $records] == 0} {
        return [list FAIL "voltages: no operating point was given, so nothing was judged"]
    }
    set worst ""
    foreach record $records {
        set rating [dict get $ratings [dict get $record model]]
        foreach {kind keys} {oxide {vgs vgd vds} junction {vdb vsb}} {
            set limit [dict get $rating $kind]
            foreach key $keys {
                set value [expr {abs([dict get $record $key])}]
                set use [expr {$value / $limit}]
                if {$worst eq "" || $use > [lindex $worst 0]} {
                    set worst [list $use [dict get $record name] $key $value $limit $kind]
                }
            }
        }
    }
    lassign $worst use name key value limit kind
    set verdict [expr {$use <= 1 ? "PASS" : "FAIL"}]
    return [list $verdict [format "voltages: worst %s %s %.3f V against the %s limit of %g V, over %d devices" \
        $name [string totitle $key] $value $kind $limit [llength $records]]]
}

# Worst rppd current against its width and against the contacts of one end
proc ::ladder::check::judge_currents {records} {
    variable rppd_density
    variable contact_current
    set records [lsearch -all -inline -index 1 $records res]
    if {[llength $records] == 0} {
        return [list N/A "currents: no resistor record was given, so no current was judged"]
    }
    set worst ""
    foreach record $records {
        set current [expr {abs([dict get $record i])}]
        foreach {what limit} [list "per um of width" [expr {$rppd_density * [dict get $record w]}] \
                "per contact" [expr {$contact_current * [dict get $record contacts]}]] {
            set use [expr {$current / $limit}]
            if {$worst eq "" || $use > [lindex $worst 0]} {
                set worst [list $use [dict get $record name] $current $limit $what]
            }
        }
    }
    lassign $worst use name current limit what
    set verdict [expr {$use <= 1 ? "PASS" : "FAIL"}]
    return [list $verdict [format "currents: worst %s %.3f mA against %.3f mA, the rppd limit %s, over %d resistors" \
        $name [expr {$current * 1e3}] [expr {$limit * 1e3}] $what [llength $records]]]
}

# Check that the spec and every section give positive numbers
# A section of negative inductance and capacitance would pass all three line
# invariants, so it is stopped here.
proc ::ladder::check::check_sizes {sizes} {
    foreach key {z0_ohm bandwidth_ghz} {
        if {![dict exists $sizes spec $key]} {
            error "check: the spec has no $key"
        }
        set value [dict get $sizes spec $key]
        if {![is_number $value] || $value <= 0} {
            error "check: the spec gives $key as $value, which is not a positive number"
        }
    }
    if {[llength [dict get $sizes sections]] == 0} {
        error "check: the sizes hold no section"
    }
    set number 0
    foreach section [dict get $sizes sections] {
        incr number
        if {[catch {dict size $section}] || ![dict exists $section name]} {
            error "check: section $number has no name"
        }
        set name [dict get $section name]
        foreach key {lg_ph cg_ff ld_ph cd_ff} {
            if {![dict exists $section $key]} {
                error "check: section $name has no $key"
            }
            set value [dict get $section $key]
            if {![is_number $value] || $value <= 0} {
                error "check: section $name gives $key as $value, which is not a positive number"
            }
        }
    }
}

# Every invariant, each as {verdict text}
proc ::ladder::check::judge {sizes records} {
    check_sizes $sizes
    return [list [judge_z0 $sizes] [judge_phase $sizes] [judge_fc $sizes] [judge_voltages $records]]
}

# Command line of the step
proc ::ladder::check::main {arguments} {
    variable root
    set every {z0 phase fc voltages currents}
    set options [list \
        [list sizes.arg [file join $root build size dist_amp.tcl] "sizes file"] \
        {op.arg "" "operating-point records, separated by commas"} \
        [list invariants.arg [join $every ,] "invariants to judge, separated by commas"]]
    array set given [::cmdline::getoptions arguments $options "check ?options?"]
    if {[llength $arguments] > 0} {
        error "check: unknown argument $arguments"
    }
    set chosen [split $given(invariants) ,]
    if {$chosen eq ""} {
        error "check: no invariant chosen, expected some of [join $every {, }]"
    }
    foreach name $chosen {
        if {$name ni $every} {
            error "check: no invariant $name, only [join $every {, }]"
        }
    }
    set sizes [read_sizes $given(sizes)]
    check_sizes $sizes
    set records {}
    foreach path [split $given(op) ,] {
        if {$path ne ""} {
            lappend records {*}[read_records $path]
        }
    }

    # Judge the chosen invariants in their fixed order
    set failed 0
    set judged 0
    foreach name $every {
        if {$name ni $chosen} {
            continue
        }
        switch -- $name {
            voltages {set result [judge_voltages $records]}
            currents {set result [judge_currents $records]}
            default {set result [judge_$name $sizes]}
        }
        lassign $result verdict text
        puts "$verdict $text"
        if {$verdict eq "N/A"} {
            continue
        }
        incr judged
        if {$verdict ne "PASS"} {
            incr failed
        }
    }
    if {$failed} {
        error "check: $failed of $judged invariants failed"
    }
    puts "check: every chosen invariant holds ([join $chosen {, }])"
}

package provide ladder::check 0.1
