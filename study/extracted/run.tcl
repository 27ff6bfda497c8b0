# The amplifier on its cells' extractions

# The benches of signoff/dist_amp.toml run the amplifier's schematic with
# the schematics of its cells, since the whole block is not drawn. This
# study runs the same decks with the cells' extractions in their place: the
# gain cell and the bias cell as make pex writes them, and the enable driver
# as signoff's pex check extracts it. It runs outside CI.
#
#   tclsh study/extracted/run.tcl [OUT] [-jobs N] [-only CASE,...]
#
# Every case runs through the sizing's bench runner (lib/ladder/bench.tcl)
# on a views folder of its own, so that the runner finds the chosen cells'
# netlists where it looks for the project's.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require ladder::bench
package require ladder::sparam
package require ladder::wake
package require ladder::wrdata
package require ladder::files
package require ladder::size
package require ladder::spec

namespace eval ::extracted {
    # Cell netlists of each variant: the project's schematic netlist or an
    # extraction, as a path from the project's root
    variable variants {
        schematic {
            gain_cell netlist/gain_cell.spice bias netlist/bias.spice enable_driver netlist/enable_driver.spice
        }
        extracted {
            gain_cell build/pex/gain_cell.spice bias build/pex/bias.spice enable_driver PEX/enable_driver.spice
        }
        gain_schematic {
            gain_cell netlist/gain_cell.spice bias build/pex/bias.spice enable_driver PEX/enable_driver.spice
        }
    }

    # Mismatch samples at each corner, one seed a sample as signoff draws
    # its samples
    variable samples 10

    # Corners and crossings of the S-parameter cases
    variable sparam_corners {tt slow_hot fast_cold slow_cold slow_cold_high ff_wcs}

    # The wake bench's sleep of 50 ns, EN falling at 127.1 ns and rising at
    # 177.1 ns, and the fall that starts its sleep of 1 us
    variable sleep50 {127.1e-9 177.1e-9}
    variable long_fall 237.1e-9

    # Length of the single wake from a settled sleep in the mismatch cases,
    # in ns; RI and CGB alone give 64 ns, and the slowest return of VGB seen
    # took about 107 ns to 1/e
    variable single_ns 400

    # A shunt on every node, as in the bias cell's release bench
    # Magic gives each rppd body a node of its own that reaches the rest only
    # through capacitors. Without a DC path there, ngspice's operating point
    # fails and falls back to a transient from the sources' values at time
    # zero, which in the wake bench is the sleeping amplifier with EN low, so
    # that its enabled S21 reads -24 dB.
    variable shunt ".option rshunt=1e15"
}

# Cases as name {variant bench corner seed}
proc ::extracted::cases {} {
    variable sparam_corners
    variable samples
    set cases [dict create]
    foreach variant {extracted gain_schematic} {
        foreach corner $sparam_corners {
            dict set cases $variant/sparam/$corner [list $variant sparam $corner ""]
        }
    }
    foreach variant {extracted schematic} {
        foreach corner {tt slow_hot fast_cold} {
            dict set cases $variant/wake/$corner [list $variant wake $corner ""]
        }
    }
    foreach corner {tt slow_hot fast_cold} {
        for {set seed 1} {$seed <= $samples} {incr seed} {
            dict set cases extracted/single/${corner}_mismatch$seed [list extracted single $corner $seed]
        }
    }
    for {set seed 1} {$seed <= $samples} {incr seed} {
        dict set cases schematic/single/tt_mismatch$seed [list schematic single tt $seed]
    }
    return $cases
}

# Write the views folder of a variant: the cells' netlists, the amplifier's
# schematic netlist, the coupling cards and the benches
proc ::extracted::views {root out pex variant} {
    variable variants
    set folder [file join $out views $variant]
    file delete -force $folder
    file mkdir [file join $folder netlist] [file join $folder models] [file join $folder benches]
    dict for {cell path} [dict get $variants $variant] {
        set path [string map [list PEX $pex] $path]
        set source [expr {[file pathtype $path] eq "absolute" ? $path : [file join $root $path]}]
        if {![file readable $source]} {
            error "extracted: no netlist of $cell at $source; run make, and signoff's pex check for the enable driver"
        }
        set file [open $source]
        set text [read $file]
        close $file
        if {![regexp -line "^\\.subckt $cell\\M" $text]} {
            error "extracted: $source holds no subcircuit $cell"
        }
        ::ladder::files::write_text [file join $folder netlist $cell.spice] $text
    }
    file copy [file join $root netlist dist_amp.spice] [file join $folder netlist]
    file copy [file join $root models dist_amp_k.spice] [file join $folder models]
    set file [open [file join $root benches sparam.sp]]
    set lines [split [read $file] "\n"]
    close $file
    ::ladder::files::write_text [file join $folder benches sparam.sp] [join [linsert $lines 1 $::extracted::shunt] "\n"]
    return $folder
}

# The wake deck with the probes of cell 1 and the follower left out, since
# an extraction names those inner nets otherwise, and the three bias nodes
# written beside the output
# With single set, EN rises once at 2 ns from a settled sleep and the tone
# runs to the end.
proc ::extracted::wake_deck {root single seed} {
    variable single_ns
    set file [open [file join $root benches wake.sp]]
    set lines [split [read $file] "\n"]
    close $file
    set kept {}
    set joined 0
    foreach line $lines {
        if {$joined && [string match "+*" $line]} {
            continue
        }
        set joined 0
        if {[regexp {^(let|meas) } $line]} {
            continue
        }
        if {$single && [regexp {^VEN } $line]} {
            lappend kept "VEN en 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd})"
            set joined 1
            continue
        }
        if {$single && [regexp {^vgate } $line]} {
            lappend kept "vgate gate 0 dc 1"
            continue
        }
        if {$single && [regexp {^tran } $line]} {
            lappend kept "tran 5p ${single_ns}n 0 25p"
            continue
        }
        if {[regexp {^wrdata wake.txt } $line]} {
            lappend kept $line "wrdata bias.txt v(xdut.hold) v(xdut.vcas) v(xdut.vgb) v(xdut.vdl)"
            continue
        }
        lappend kept $line
    }
    set kept [linsert $kept 1 $::extracted::shunt]
    if {$seed ne ""} {
        set kept [linsert $kept 1 ".option seed=$seed"]
    }
    if {[llength [lsearch -all -regexp $kept {^wrdata bias.txt}]] != 1} {
        error "extracted: benches/wake.sp writes no wake.txt, so the bias nodes have no line to follow"
    }
    return [join $kept "\n"]
}

# Value of a sampled curve at a time, by linear interpolation
proc ::extracted::at {times values time} {
    set index 0
    foreach t $times {
        if {$t >= $time} {
            if {$index == 0} {
                return [lindex $values 0]
            }
            set t0 [lindex $times $index-1]
            set v0 [lindex $values $index-1]
            set v1 [lindex $values $index]
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        incr index
    }
    error "extracted: the curve ends at [lindex $times end] s, before $time s"
}

# A corner of the sizing with the kit's mismatch sections of its MOS,
# passives and HBT
proc ::extracted::mismatch_setting {corner} {
    set setting [::ladder::size::case $corner]
    foreach key {section rppd hbt} {
        dict append setting $key _mismatch
    }
    return $setting
}

# The bias nodes that the study's wake decks write to bias.txt
proc ::extracted::read_bias {folder} {
    ::ladder::wrdata::read_real [file join $folder bias.txt] time {v(xdut.hold) v(xdut.vcas) v(xdut.vgb) v(xdut.vdl)}
}

# Figures of the bias nodes: how long HOLD takes to cross half VDDL after EN
# falls into the sleep of 1 us, whether it crosses within the sleep of 50 ns
# (1 or 0), and the least VCAS in that sleep
proc ::extracted::sleep_figures {folder vdrain} {
    variable sleep50
    variable long_fall
    lassign $sleep50 fall rise
    set curves [read_bias $folder]
    set times [dict get $curves time]
    set hold [dict get $curves v(xdut.hold)]
    set vcas [dict get $curves v(xdut.vcas)]
    set half [expr {$vdrain / 2.0}]
    set least ""
    foreach t $times c $vcas {
        if {$t >= $fall && $t <= $rise && ($least eq "" || $c < $least)} {
            set least $c
        }
    }
    if {$least eq ""} {
        error "extracted: $folder/bias.txt has no sample in the 50 ns sleep"
    }
    set in_sleep [expr {[rising $times $hold $half $fall] <= $rise}]
    set delay [expr {([rising $times $hold $half $long_fall] - $long_fall) * 1e9}]
    dict create hold_rise_ns [format %.1f $delay] hold_in_sleep50 $in_sleep vcas_sleep50_min_v [format %.3f $least]
}

# First time after start at which a curve rises through a level, by linear
# interpolation
proc ::extracted::rising {times values level start} {
    set previous ""
    foreach t $times v $values {
        if {$t >= $start && $previous ne ""} {
            lassign $previous t0 v0
            if {$v0 < $level && $v >= $level} {
                return [expr {$t0 + ($t - $t0) * ($level - $v0) / ($v - $v0)}]
            }
        }
        set previous [list $t $v]
    }
    error "extracted: the curve never rises through $level after $start s"
}

# VGB in the settled sleep (just before EN rises) and at the end of a
# single wake
proc ::extracted::vgb_levels {folder} {
    set curves [read_bias $folder]
    set times [dict get $curves time]
    set vgb [dict get $curves v(xdut.vgb)]
    dict create vgb_sleep_v [format %.4f [at $times $vgb 1.9e-9]] vgb_awake_v [format %.4f [lindex $vgb end]]
}

# Run one case and return its figures as a dict
proc ::extracted::run_case {root out name case} {
    lassign $case variant bench corner seed
    set views [file join $out views $variant]
    set folder [file join $out runs $name]
    set options [list -views $views]
    if {$seed ne ""} {
        lappend options -setting [mismatch_setting $corner]
    }
    switch $bench {
        sparam {
            ::ladder::bench::run $root sparam.sp $corner $folder {*}$options
            set figures [dict create]
            foreach line [::ladder::sparam::post $folder] {
                lassign $line key equals value
                dict set figures $key $value
            }
            dict set figures s21_min_ghz [least_s21_ghz $folder]
            return $figures
        }
        wake - single {
            # Each run has its own deck in a views folder of its own
            set deck_views [file join $out views $name]
            file delete -force $deck_views
            file mkdir [file join $deck_views benches]
            foreach part {netlist models} {
                file copy [file join $views $part] $deck_views
            }
            ::ladder::files::write_text [file join $deck_views benches wake.sp] \
                "[wake_deck $root [expr {$bench eq "single"}] $seed]\n"
            lset options 1 $deck_views
            ::ladder::bench::run $root wake.sp $corner $folder {*}$options
            set figures [dict create]
            foreach line [::ladder::wake::post $folder] {
                lassign $line key equals value
                dict set figures $key $value
            }
            if {$bench eq "wake"} {
                set spec [::ladder::spec::read_spec [file join $root spec dist_amp.spec]]
                lassign [::ladder::size::supplies $spec [::ladder::size::case $corner]] vdrain
                set figures [dict merge $figures [sleep_figures $folder $vdrain]]
            } else {
                set figures [dict merge $figures [vgb_levels $folder]]
            }
            return $figures
        }
    }
    error "extracted: no bench $bench"
}

# Frequency in GHz of the least S21 in the mid-band of the S21 row, read
# from the bench's sweep from 1 GHz
proc ::extracted::least_s21_ghz {folder} {
    set curves [::ladder::sparam::read_wrdata [file join $folder high.txt] {s11 s21 s12 s22}]
    set frequencies [dict get $curves freq]
    set values [dict get $curves s21]
    set least ""
    foreach index [::ladder::sparam::band $curves {*}$::ladder::sparam::mid_band s21_mid] {
        set size [::ladder::matrix::abs [lindex $values $index]]
        if {$least eq "" || $size < $least} {
            set least $size
            set where [lindex $frequencies $index]
        }
    }
    format %.2f [expr {$where / 1e9}]
}

# Run the study when this file is the script, not when a test sources it
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    # Run one case in this process, as the parent asks
    set script [file normalize [info script]]
    if {[lindex $argv 0] eq "-case"} {
        lassign $argv - out name
        set figures [::extracted::run_case $root $out $name [dict get [::extracted::cases] $name]]
        ::ladder::files::write_text [file join $out runs $name figures] "$figures\n"
        exit 0
    }

    # Options
    set out [file join $root build extracted]
    set jobs 4
    set only {}
    set words $argv
    while {[llength $words]} {
        set words [lassign $words word]
        switch -- $word {
            -jobs {set words [lassign $words jobs]}
            -only {set words [lassign $words list]; set only [split $list ,]}
            default {set out [file normalize $word]}
        }
    }
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "extracted: PDK_ROOT is not set"
        exit 2
    }
    set cases [::extracted::cases]
    if {[llength $only]} {
        foreach name $only {
            if {![dict exists $cases $name]} {
                puts stderr "extracted: no case $name, only [join [dict keys $cases] {, }]"
                exit 2
            }
        }
        set cases [dict filter $cases script {name case} {expr {$name in $only}}]
    }

    # The enable driver's extraction is signoff's, from its pex check
    set pex [file join $out signoff]
    cd $root
    if {[catch {exec signoff run signoff/dist_amp.toml --only pex --out $pex 2>@1} log]} {
        puts stderr "extracted: signoff's pex check failed:\n$log"
        exit 1
    }
    set pex [file join $pex netlists]
    foreach variant [dict keys $::extracted::variants] {
        if {[catch {::extracted::views $root $out $pex $variant} message]} {
            puts stderr $message
            exit 1
        }
    }
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        append commit " with changes"
    }
    puts "extracted: [dict size $cases] cases into $out at commit $commit, $jobs at a time"

    # Run the cases, jobs at a time, each in a process of its own
    set pending [dict keys $cases]
    set running [dict create]
    set failed {}
    proc finished {channel name} {
        global running failed
        if {![eof $channel]} {
            read $channel
            return
        }
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            puts stderr "extracted: $name failed:\n$message"
            lappend failed $name
        } else {
            puts "extracted: $name done"
        }
        dict unset running $name
    }
    while {[llength $pending] || [dict size $running]} {
        while {[dict size $running] < $jobs && [llength $pending]} {
            set pending [lassign $pending name]
            puts "extracted: $name started"
            set channel [open "|tclsh $script -case $out $name 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list finished $channel $name]
            dict set running $name $channel
        }
        vwait running
    }

    # One line a case, read from the figures that each run wrote
    set lines [list "# tclsh study/extracted/run.tcl at commit $commit"]
    foreach name [dict keys $cases] {
        set path [file join $out runs $name figures]
        if {$name in $failed || ![file exists $path]} {
            lappend lines "$name  FAILED, see [file join $out runs $name run.log]"
            continue
        }
        set file [open $path]
        set figures [string trim [read $file]]
        close $file
        lappend lines "$name  $figures"
    }
    ::ladder::files::write_text [file join $out results.txt] "[join $lines \n]\n"
    puts [join $lines "\n"]
    if {[llength $failed]} {
        puts stderr "extracted: FAILED, [llength $failed] cases did not run: [join $failed {, }]"
        exit 1
    }
}
