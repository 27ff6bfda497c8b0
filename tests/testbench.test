# Tests of the noise and linearity benches

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::wrdata
package require ladder::noise
package require ladder::twotone
package require ladder::testbench

set work [makeDirectory testbench_runs]
set boltzmann 1.380649e-23
set pi [expr {acos(-1.0)}]

# Write lines to a file under the work folder
proc write_file {name lines} {
    global work
    set path [file join $work $name]
    file mkdir [file dirname $path]
    set file [open $path w]
    if {[llength $lines] > 0} {
        puts $file [join $lines "\n"]
    }
    close $file
    return $path
}

# Lines of a file
proc read_lines {path} {
    set file [open $path]
    set lines [split [string trimright [read $file]] "\n"]
    close $file
    return $lines
}

# Compare two numbers within an absolute tolerance
proc within {found wanted tolerance} {
    if {abs($found - $wanted) <= $tolerance} {
        return ok
    }
    return "found $found, wanted $wanted within $tolerance"
}

# Run a copy of a committed bench deck in ngspice with the amplifier
# replaced by a stand-in subcircuit, and return the folder
# The K cards address the amplifier's spirals, so their include is dropped.
proc run_deck {bench name standin temperature} {
    global root work
    set deck [file join $root benches $bench.sp]
    set lines [read_lines $deck]
    set kept {}
    foreach line [lrange $lines 1 end] {
        if {![string match {.include $ROOT/models/dist_amp_k.spice} $line]} {
            lappend kept $line
        }
    }
    if {[llength $kept] != [llength $lines] - 2} {
        error "$deck does not include the coupling cards exactly once"
    }
    set folder [file join $work $name]
    file delete -force $folder
    write_file [file join $name deck.sp] [list [lindex $lines 0] {*}$standin \
        ".param vdd=1.2 vdrain=1.5" ".temp $temperature" {*}$kept]
    puts "running ngspice on $bench.sp with the stand-in $name"
    if {[catch {exec sh -c "cd '$folder' && ngspice -b deck.sp > run.log 2>&1"}]} {
        error "ngspice failed on $name, see [file join $folder run.log]"
    }
    return $folder
}

# Run a post script as signoff does and return its exit status and output
proc run_post {script folder} {
    global root
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root lib ladder $script] 2>@1} output]
    list $status $output
}

# Noise figure by hand

# Density in V/sqrt(Hz) of noise power 4kTR at temperature T
proc density {kelvin ohm} {
    global boltzmann
    expr {sqrt(4 * $boltzmann * $kelvin * $ohm)}
}

test nf-pad-290 {a matched 6 dB pad at 290 K has a noise factor of exactly 4} -body {
    # inoise of a matched pad of loss L at T is the source's 4kTR times L.
    near [::ladder::noise::factor [density 290.0 [expr {50.0 * 4}]] 290.0 50.0] 4.0 1e-12
} -result ok

test nf-pad-hot {a matched 6 dB pad at 125 C has a factor of 1 + 3 T / 290} -body {
    near [::ladder::noise::factor [density 398.15 [expr {50.0 * 4}]] 398.15 50.0] \
        [expr {1 + 3 * 398.15 / 290}] 1e-12
} -result ok

test nf-series {a 25 ohm series resistor at 290 K has a factor of 1.5} -body {
    near [::ladder::noise::factor [density 290.0 75.0] 290.0 50.0] 1.5 1e-12
} -result ok

test nf-noiseless {a noiseless network at 350 K has a factor of 1} -body {
    near [::ladder::noise::factor [density 350.0 50.0] 350.0 50.0] 1.0 1e-12
} -result ok

test nf-source {a source at 0 K fails} -body {
    ::ladder::noise::factor 1e-9 0 50.0
} -returnCodes error -match glob -result {*cannot be a reference}

# Make noise curves on the bench grid with a factor of 2 and the factors
# given at some frequencies
proc noise_curves {args} {
    set frequencies {}
    for {set i 0} {$i < 77} {incr i} {
        lappend frequencies [expr {1e9 + $i * 0.25e9}]
    }
    set frequencies [concat 0.5e9 0.75e9 [expr {1e9 * (1 - 1e-6)}] $frequencies \
        [expr {20e9 * (1 + 1e-6)}] 20.25e9]
    set frequencies [lsort -real $frequencies]
    set densities {}
    foreach frequency $frequencies {
        set factor 2.0
        foreach {at value} $args {
            if {$frequency == $at} {
                set factor $value
            }
        }
        lappend densities [density [expr {300.15 + ($factor - 1) * 290.0}] 50.0]
    }
    set count [llength $frequencies]
    dict create frequency $frequencies inoise_spectrum $densities \
        source_kelvin [lrepeat $count 300.15] source_ohm [lrepeat $count 50.0]
}

# Noise figure in dB of a factor
proc nf {factor} {
    expr {10 * log10($factor)}
}

test nf-flat {flat curves give 3.01 dB} -body {
    near [::ladder::noise::nf_max_db [noise_curves]] [nf 2.0] 1e-12
} -result ok

test nf-two {the greater of two unequal peaks is taken in either order} -body {
    list [near [::ladder::noise::nf_max_db [noise_curves 3e9 4.0 15e9 3.0]] [nf 4.0] 1e-12] \
        [near [::ladder::noise::nf_max_db [noise_curves 3e9 3.0 15e9 4.0]] [nf 4.0] 1e-12]
} -result {ok ok}

test nf-low-edge {a peak at 1 GHz is counted, 1 ppm below and at 0.75 GHz it is not} -body {
    list [near [::ladder::noise::nf_max_db [noise_curves 1e9 4.0]] [nf 4.0] 1e-12] \
        [near [::ladder::noise::nf_max_db [noise_curves [expr {1e9 * (1 - 1e-6)}] 4.0]] [nf 2.0] 1e-12] \
        [near [::ladder::noise::nf_max_db [noise_curves 0.75e9 4.0]] [nf 2.0] 1e-12]
} -result {ok ok ok}

test nf-high-edge {a peak at 20 GHz is counted, 1 ppm above and at 20.25 GHz it is not} -body {
    list [near [::ladder::noise::nf_max_db [noise_curves 20e9 4.0]] [nf 4.0] 1e-12] \
        [near [::ladder::noise::nf_max_db [noise_curves [expr {20e9 * (1 + 1e-6)}] 4.0]] [nf 2.0] 1e-12] \
        [near [::ladder::noise::nf_max_db [noise_curves 20.25e9 4.0]] [nf 2.0] 1e-12]
} -result {ok ok ok}

test nf-below-one {a density below the source's own fails with its frequency} -body {
    ::ladder::noise::nf_max_db [noise_curves 5e9 0.9]
} -returnCodes error -match glob -result {*noise factor is 0.9 at 5 GHz, below 1}

test nf-short-grid {a grid that stops short of 20 GHz fails} -body {
    set curves [noise_curves]
    foreach name [dict keys $curves] {
        dict set curves $name [lrange [dict get $curves $name] 0 end-3]
    }
    ::ladder::noise::nf_max_db $curves
} -returnCodes error -match glob -result {*does not span 1 GHz to 20 GHz}

# Noise figure from ngspice

# A matched 6 dB pi pad in place of the amplifier
set pad {
    ".subckt dist_amp IN OUT EN VDD VDDL VSS"
    "R1 IN VSS 150"
    "R2 IN OUT 37.5"
    "R3 OUT VSS 150"
    ".ends"
}

test noise-pad {the noise bench on a 6 dB pad at 125 C gives 1 + 3 T / 290 at every point} -body {
    set folder [run_deck noise pad_125 $pad 125]
    set curves [::ladder::wrdata::read_real [file join $folder noise.txt] frequency \
        {inoise_spectrum source_kelvin source_ohm}]
    set wanted [expr {1 + 3 * 398.15 / 290}]
    set misses {}
    foreach frequency [dict get $curves frequency] value [dict get $curves inoise_spectrum] \
            kelvin [dict get $curves source_kelvin] ohm [dict get $curves source_ohm] {
        set result [near [::ladder::noise::factor $value $kelvin $ohm] $wanted 1e-6]
        if {$result ne "ok"} {
            lappend misses "$frequency Hz: $result"
        }
    }
    set frequencies [dict get $curves frequency]
    set found [lindex [regexp -inline {nf_max_db = (\S+)} [join [::ladder::noise::post $folder] "\n"]] 1]
    puts [format "pad at 125 C: nf_max_db = %s, by hand %.6g" $found [nf $wanted]]
    list [llength $frequencies] [near [lindex $frequencies 0] 1e9 1e-12] [near [lindex $frequencies end] 20e9 1e-12] \
        [near [expr {[lindex $frequencies 1] - [lindex $frequencies 0]}] 0.25e9 1e-9] $misses \
        [within $found [nf $wanted] 1e-4]
} -result {77 ok ok ok {} ok}

test noise-pad-post {the noise post script prints the pad's figure and exits 0} -body {
    set result [run_post noise.tcl [file join $work pad_125]]
    list [lindex $result 0] [within [lindex [regexp -inline {^nf_max_db = (\S+)$} [lindex $result 1]] 1] \
        [nf [expr {1 + 3 * 398.15 / 290}]] 1e-4]
} -result {0 ok}

# Run a copy of the amplifier's noise bench at a corner of the sizing, with
# its deck's lines changed by a string map, in a root of its own that reads
# the project's netlists and models, and return the run's folder
proc amplifier_noise {name corner changes} {
    global root work
    package require ladder::bench
    set scratch [file join $work $name]
    file mkdir [file join $scratch benches]
    foreach folder {netlist models spec} {
        file link -symbolic [file join $scratch $folder] [file join $root $folder]
    }
    set text [join [read_lines [file join $root benches noise.sp]] "\n"]
    set changed [string map $changes $text]
    if {$changed eq $text && [llength $changes] > 0} {
        error "the noise deck holds none of [dict keys $changes]"
    }
    write_file [file join $name benches noise.sp] [list $changed]
    puts "running the amplifier's noise bench at $corner in $name"
    ::ladder::bench::run $scratch noise.sp $corner [file join $scratch run]
    return [file join $scratch run]
}

test noise-amplifier {the amplifier's figure at slow_hot holds with a noiseless source} -body {
    # Run the bench as written, and again with a noiseless RS, whose inoise
    # holds the amplifier's noise alone, so that F is 1 + inoise^2 / 4kTR at
    # 290 K with no subtraction of the source at the 85 C of the run
    set noisy [lindex [regexp -inline {nf_max_db = (\S+)} \
        [join [::ladder::noise::post [amplifier_noise amplifier_noisy slow_hot {}]] "\n"]] 1]
    set folder [amplifier_noise amplifier_quiet slow_hot {{RS src in 50} {RS src in 50 noisy=0}}]
    set curves [::ladder::wrdata::read_real [file join $folder noise.txt] frequency {inoise_spectrum}]
    set greatest 0.0
    foreach value [dict get $curves inoise_spectrum] {
        set greatest [expr {max($greatest, 1 + $value ** 2 / (4 * $boltzmann * 290.0 * 50.0))}]
    }
    set quiet [nf $greatest]
    puts [format "amplifier at slow_hot: nf_max_db = %s, with a noiseless source %.6g" $noisy $quiet]
    within $noisy $quiet 1e-3
} -result ok

# Noise files that cannot be judged

set noise_names {inoise_spectrum source_kelvin source_ohm}

# Lines of the pad's real noise file
proc noise_lines {} {
    global work
    read_lines [file join $work pad_125 noise.txt]
}

test noise-absent {a missing noise file fails, also in the post script} -body {
    file mkdir [file join $work empty_folder]
    list [catch {::ladder::noise::post [file join $work empty_folder]} message] \
        [string match {*noise.txt cannot be read} $message] [lindex [run_post noise.tcl [file join $work empty_folder]] 0]
} -result {1 1 1}

test noise-empty {an empty noise file fails, also in the post script} -body {
    set path [write_file noise_empty/noise.txt {}]
    list [catch {::ladder::noise::post [file dirname $path]} message] [string match {*noise.txt:1: the file is empty} $message] \
        [lindex [run_post noise.tcl [file dirname $path]] 0]
} -result {1 1 1}

test noise-nan {a density that is not a number fails at its line} -body {
    set lines [noise_lines]
    set words [regexp -all -inline {\S+} [lindex $lines 5]]
    lset words 1 nan
    lset lines 5 [join $words]
    set path [write_file noise_nan/noise.txt $lines]
    list [catch {::ladder::noise::post [file dirname $path]} message] $message \
        [lindex [run_post noise.tcl [file dirname $path]] 0]
} -match glob -result {1 {*noise.txt:6: nan in the column inoise_spectrum is not a number} 1}

test noise-truncated {a truncated last row fails at its line} -body {
    set lines [noise_lines]
    lset lines end [join [lrange [regexp -all -inline {\S+} [lindex $lines end]] 0 2]]
    ::ladder::wrdata::read_real [write_file noise_truncated.txt $lines] frequency $noise_names
} -returnCodes error -match glob -result "*noise_truncated.txt:78: the row has 3 columns and the header has 4"

test noise-no-temperature {a file without the source's temperature fails at the header} -body {
    set lines {}
    foreach line [noise_lines] {
        lappend lines [join [lreplace [regexp -all -inline {\S+} $line] 2 2]]
    }
    ::ladder::wrdata::read_real [write_file noise_no_kelvin.txt $lines] frequency $noise_names
} -returnCodes error -match glob -result {*noise_no_kelvin.txt:1: the header has no vector source_kelvin}

test noise-no-header {a file written without wr_vecnames fails} -body {
    ::ladder::wrdata::read_real [write_file noise_no_header.txt [lrange [noise_lines] 1 end]] frequency $noise_names
} -returnCodes error -match glob -result {*noise_no_header.txt:1: there is no header line, so wr_vecnames was not set}

test noise-complex {a vector written in two columns fails} -body {
    set lines {}
    foreach line [noise_lines] {
        set words [regexp -all -inline {\S+} $line]
        lappend lines [join [linsert $words 2 [lindex $words 1]]]
    }
    ::ladder::wrdata::read_real [write_file noise_complex.txt $lines] frequency $noise_names
} -returnCodes error -match glob -result {*noise_complex.txt:1: the vector inoise_spectrum is written twice*}

test noise-unordered {frequencies that do not rise fail at their line} -body {
    set lines [noise_lines]
    set lines [lreplace $lines 5 6 [lindex $lines 6] [lindex $lines 5]]
    ::ladder::wrdata::read_real [write_file noise_unordered.txt $lines] frequency $noise_names
} -returnCodes error -match glob -result {*noise_unordered.txt:7: the frequency * does not rise above *}

test noise-no-dir {the post script without SIGNOFF_DIR fails} -body {
    set status [catch {exec env -u SIGNOFF_DIR tclsh [file join $root lib ladder noise.tcl] 2>@1} output]
    list $status $output
} -match glob -result {1 {noise: SIGNOFF_DIR is not set*}}

# Two-tone intercept by hand

set step $::ladder::twotone::step
set samples [expr {round(($::ladder::twotone::settle + $::ladder::twotone::window) / $step) + 1}]
set tone [::ladder::twotone::source_amplitude]
lassign $::ladder::twotone::tones f1 f2
set im3_low [expr {2 * $f1 - $f2}]
set im3_high [expr {2 * $f2 - $f1}]

# Make curves of the source's two tones and an output of the given lines
# Each line is {frequency amplitude phase}, and count samples are taken.
proc tone_curves {lines {count ""}} {
    global step samples tone f1 f2 pi
    if {$count eq ""} {
        set count $samples
    }
    set times {}
    set source {}
    set output {}
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$k * $step}]
        lappend times $time
        lappend source [expr {$tone * (sin(2 * $pi * $f1 * $time) + sin(2 * $pi * $f2 * $time))}]
        set value 0.0
        foreach line $lines {
            lassign $line frequency amplitude phase
            set value [expr {$value + $amplitude * cos(2 * $pi * $frequency * $time + $phase)}]
        }
        lappend output $value
    }
    dict create time $times v(src) $source v(out) $output
}

# Output of 60 mV tones, IM3 products of the given amplitudes, and lines
# that must not leak in: DC, tones 100 MHz aside, a second harmonic and IM5
proc amplifier_lines {low high} {
    global f1 f2 im3_low im3_high
    list [list $f1 0.06 0.3] [list $f2 0.06 1.1] [list $im3_low $low 2.0] [list $im3_high $high -0.7] \
        {0 0.02 0} {9.8e9 0.01 0.5} {10.0e9 0.01 0.2} {19.8e9 0.005 0} \
        [list [expr {3 * $f1 - 2 * $f2}] 2e-6 0.1]
}

# Intercept in dBm of one side by hand, with the tone at -25 dBm
proc intercept {fundamental product} {
    expr {-25.0 + 20 * log10($fundamental / $product) / 2}
}

test tone-source {the source's tones are read as -25 dBm available} -body {
    set powers [::ladder::twotone::powers [tone_curves [amplifier_lines 3e-5 3e-5]]]
    list [within [dict get $powers input low] -25.0 1e-9] [within [dict get $powers input high] -25.0 1e-9]
} -result {ok ok}

test tone-lines {the tones and products are read exactly beside DC, neighbours and IM5} -body {
    set powers [::ladder::twotone::powers [tone_curves [amplifier_lines 3e-5 2e-5]]]
    set load [expr {2 * 50.0 * 1e-3}]
    list [within [dict get $powers output low] [expr {10 * log10(0.06 ** 2 / $load)}] 1e-9] \
        [within [dict get $powers output high] [expr {10 * log10(0.06 ** 2 / $load)}] 1e-9] \
        [within [dict get $powers output im3_low] [expr {10 * log10(3e-5 ** 2 / $load)}] 1e-6] \
        [within [dict get $powers output im3_high] [expr {10 * log10(2e-5 ** 2 / $load)}] 1e-6]
} -result {ok ok ok ok}

test tone-iip3 {60 mV tones and 30 uV products give -25 + 20 log(2000) / 2 dBm} -body {
    set result [::ladder::twotone::iip3 [::ladder::twotone::powers [tone_curves [amplifier_lines 3e-5 3e-5]]]]
    list [within [dict get $result worst] [intercept 0.06 3e-5] 1e-6] [within [dict get $result worst] 8.0103 1e-4]
} -result {ok ok}

test tone-low-worse {a lower product 0.01 dB above the upper one sets the figure} -body {
    set low [expr {3e-5 * 10 ** (0.01 / 20)}]
    set result [::ladder::twotone::iip3 [::ladder::twotone::powers [tone_curves [amplifier_lines $low 3e-5]]]]
    list [within [dict get $result worst] [intercept 0.06 $low] 1e-6] \
        [within [dict get $result high] [intercept 0.06 3e-5] 1e-6] [expr {[dict get $result worst] < [dict get $result high]}]
} -result {ok ok 1}

test tone-high-worse {an upper product 0.01 dB above the lower one sets the figure} -body {
    set high [expr {3e-5 * 10 ** (0.01 / 20)}]
    set result [::ladder::twotone::iip3 [::ladder::twotone::powers [tone_curves [amplifier_lines 3e-5 $high]]]]
    list [within [dict get $result worst] [intercept 0.06 $high] 1e-6] \
        [within [dict get $result low] [intercept 0.06 3e-5] 1e-6] [expr {[dict get $result worst] < [dict get $result low]}]
} -result {ok ok 1}

test tone-no-product {an output without a lower product fails} -body {
    ::ladder::twotone::iip3 [::ladder::twotone::powers [tone_curves [amplifier_lines 0 3e-5]]]
} -returnCodes error -match glob -result {*im3_low lies * dB under its tone, deeper than the 120 dB*}

test tone-floor {a product 119 dB under its tone is taken and one 121 dB under fails} -body {
    set taken [expr {0.06 * 10 ** (-119 / 20.0)}]
    set refused [expr {0.06 * 10 ** (-121 / 20.0)}]
    set result [::ladder::twotone::iip3 [::ladder::twotone::powers [tone_curves [amplifier_lines 3e-5 $taken]]]]
    list [within [dict get $result high] [expr {-25 + 119 / 2.0}] 1e-3] \
        [catch {::ladder::twotone::iip3 [::ladder::twotone::powers [tone_curves [amplifier_lines 3e-5 $refused]]]} message] \
        [string match {*im3_high lies 121.0 dB under its tone*} $message]
} -result {ok 1 1}

test tone-zero {a waveform of exactly zero fails} -body {
    ::ladder::twotone::dbm [::ladder::twotone::amplitude [lrepeat 100 0.0] $step $f1] 100 $f1
} -returnCodes error -match glob -result {*line at 9.9 GHz has no amplitude}

# Window of the run

test window-edge {a run that ends exactly one window after settling is taken} -body {
    set times [dict get [tone_curves {} ] time]
    lassign [::ladder::twotone::window $times] first last
    list [within [lindex $times $first] $::ladder::twotone::settle 1e-18] \
        [expr {$last - $first + 1}] [expr {$last == [llength $times] - 2}]
} -result [list ok [expr {round($::ladder::twotone::window / $step)}] 1]

test window-early {a run one step shorter, whose window starts before settling, fails} -body {
    ::ladder::twotone::window [dict get [tone_curves {} [expr {$samples - 1}]] time]
} -returnCodes error -match glob -result {*window starts at * before the settling time*}

test window-short {a run shorter than the window fails} -body {
    ::ladder::twotone::window [dict get [tone_curves {} 1000] time]
} -returnCodes error -match glob -result {*holds 1000 samples and the window needs*}

test window-step {a sample off the fixed step fails} -body {
    set times [dict get [tone_curves {}] time]
    lset times 500 [expr {[lindex $times 500] + 0.01 * $step}]
    ::ladder::twotone::window $times
} -returnCodes error -match glob -result {*are * s apart, not the fixed step*}

test window-periods {tones that do not fill the window in whole periods fail} -body {
    set saved $::ladder::twotone::tones
    set ::ladder::twotone::tones {9.95e9 10.1e9}
    set status [catch {::ladder::twotone::window [dict get [tone_curves {} 100] time]} message]
    set ::ladder::twotone::tones $saved
    list $status $message
} -match glob -result {1 {*holds 99.5 periods of low at 9.95 GHz, not a whole number}}

# Two-tone files

# Write tone curves as ngspice's wrdata would
proc write_tones {name curves} {
    set lines [list " time            v(src)          v(out)"]
    foreach time [dict get $curves time] source [dict get $curves v(src)] output [dict get $curves v(out)] {
        lappend lines [format " %.8e  %.8e  %.8e " $time $source $output]
    }
    write_file $name/tones.txt $lines
}

set written [write_tones tones_good [tone_curves [amplifier_lines 3e-5 3e-5]]]

test tones-file {the post script reads a written run within 0.001 dB} -body {
    set result [run_post twotone.tcl [file dirname $written]]
    list [lindex $result 0] [within [lindex [regexp -inline {^iip3_dbm = (\S+)$} [lindex $result 1]] 1] \
        [intercept 0.06 3e-5] 1e-3]
} -result {0 ok}

test tones-absent {a missing tones file fails, also in the post script} -body {
    list [catch {::ladder::twotone::post [file join $work empty_folder]} message] \
        [string match {*tones.txt cannot be read} $message] [lindex [run_post twotone.tcl [file join $work empty_folder]] 0]
} -result {1 1 1}

test tones-empty {an empty tones file fails, also in the post script} -body {
    set path [write_file tones_empty/tones.txt {}]
    list [catch {::ladder::twotone::post [file dirname $path]} message] [string match {*tones.txt:1: the file is empty} $message] \
        [lindex [run_post twotone.tcl [file dirname $path]] 0]
} -result {1 1 1}

test tones-garbled {a sample that is not a number fails at its line, also in the post script} -body {
    set lines [read_lines $written]
    set words [regexp -all -inline {\S+} [lindex $lines 30000]]
    lset words 2 1.2e-3x
    lset lines 30000 [join $words]
    set path [write_file tones_garbled/tones.txt $lines]
    list [catch {::ladder::twotone::post [file dirname $path]} message] $message \
        [lindex [run_post twotone.tcl [file dirname $path]] 0]
} -match glob -result {1 {*tones.txt:30001: 1.2e-3x in the column v(out) is not a number} 1}

test tones-cut {a run cut off early fails, also in the post script} -body {
    set path [write_file tones_cut/tones.txt [lrange [read_lines $written] 0 30000]]
    list [catch {::ladder::twotone::post [file dirname $path]} message] [string match {*window starts at*} $message] \
        [lindex [run_post twotone.tcl [file dirname $path]] 0]
} -result {1 1 1}

test tones-no-output {a file without v(out) fails at the header} -body {
    set lines {}
    foreach line [read_lines $written] {
        lappend lines [join [lrange [regexp -all -inline {\S+} $line] 0 1]]
    }
    ::ladder::twotone::post [file dirname [write_file tones_no_output/tones.txt $lines]]
} -returnCodes error -match glob -result {*tones.txt:1: the header has no vector v(out)}

test tones-no-dir {the post script without SIGNOFF_DIR fails} -body {
    set status [catch {exec env -u SIGNOFF_DIR tclsh [file join $root lib ladder twotone.tcl] 2>@1} output]
    list $status $output
} -match glob -result {1 {twotone: SIGNOFF_DIR is not set*}}

# Two-tone intercept from ngspice

# A matched cubic amplifier in place of the amplifier, y = 4 x - 40 x^3 on
# the input's voltage, behind 50 ohm
set cubic {
    ".subckt dist_amp IN OUT EN VDD VDDL VSS"
    "RIN IN VSS 50"
    "BAMP drive VSS V = 4 * v(IN) - 40 * v(IN) * v(IN) * v(IN)"
    "ROUT drive OUT 50"
    ".ends"
}

test linearity-cubic {the linearity bench on a cubic amplifier gives its intercept within 0.01 dB} -body {
    set folder [run_deck linearity cubic $cubic 27]

    # Take the lines of y = a1 x + a3 x^3 for two tones of amplitude A at x:
    # a tone of a1 A + 9/4 a3 A^3 and a product of 3/4 a3 A^3
    set amplitude [expr {$tone / 2}]
    set fundamental [expr {abs(4 * $amplitude - 40 * 9 / 4.0 * $amplitude ** 3)}]
    set product [expr {40 * 3 / 4.0 * $amplitude ** 3}]
    set found [lindex [regexp -inline {iip3_dbm = (\S+)} [join [::ladder::twotone::post $folder] "\n"]] 1]
    puts [format "cubic amplifier: iip3_dbm = %s, by hand %.6g" $found [intercept $fundamental $product]]
    list [within $found [intercept $fundamental $product] 0.01] \
        [within [intercept $fundamental $product] 1.2184 1e-4]
} -result {ok ok}

# Decks and schematics of the tool

foreach bench {noise linearity} {
    test deck-$bench "the committed $bench deck holds the tool's control script" -body {
        set text [join [read_lines [file join $root benches $bench.sp]] "\n"]
        string first [::ladder::testbench::code $bench] $text
    } -match regexp -result {^[0-9]+$}

    test schematic-$bench "the $bench schematic is written without a double quote in its code" -body {
        set text [::ladder::testbench::schematic $bench]
        list [string match "*Amplifier testbench $bench*" $text] [string first "\"" [::ladder::testbench::code $bench]]
    } -result {1 -1}
}

test bench-unknown {an unknown bench fails} -body {
    ::ladder::testbench::devices nokit
} -returnCodes error -match glob -result {testbench: no bench nokit, only sparam, power, noise, linearity, wake}

finish
