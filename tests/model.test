# Tests of the inductor2 model in ngspice

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import ::ladder::inductor::*

set pi [expr {acos(-1.0)}]
set work [makeDirectory model_runs]

# Run one deck in a folder of its own and return its log
# The deck's own lines follow the model's include, and a failed run raises
# an error that carries the log.
proc spice {name lines {extra {}}} {
    global root work
    set folder [file join $work $name]
    file mkdir $folder
    set file [open [file join $folder deck.sp] w]
    puts $file "* $name"
    puts $file ".include [file join $root models inductor2.spice]"
    puts $file $lines
    close $file
    foreach {file_name text} $extra {
        set file [open [file join $folder $file_name] w]
        puts $file $text
        close $file
    }
    set status [catch {exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"} log]
    if {$status} {
        error $log
    }
    return $log
}

# Read one figure that a deck echoed
proc figure {log name} {
    if {![regexp -line "^$name (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        error "no figure $name in:\n$log"
    }
    return $value
}

# Deck that drives LA with 1 A at 1 GHz, LB to ground or open
proc drive {sizes lb} {
    return "x1 la $lb 0 inductor2 $sizes
i1 0 la dc 0 ac 1
.control
set num_threads=1
ac lin 1 1e9 1e9
let zr = real(v(la))
let zl = imag(v(la)) / (2 * pi * 1e9)
let cin = imag(1 / v(la)) / (2 * pi * 1e9)
echo \"zr \$&zr\"
echo \"zl \$&zl\"
echo \"cin \$&cin\"
.endc
.end"
}

set lm {w=18u s=2.1u d=72u nr_r=1}

# Values against the Tcl model

test model-l {L at 1 GHz against the Tcl model} -body {
    set log [spice l [drive $lm 0]]
    near [figure $log zl] [inductance 18 2.1 72 1] 0.002
} -result ok

test model-r {R at 1 GHz against the Tcl model} -body {
    set log [spice r [drive $lm 0]]
    near [figure $log zr] [resistance 18 2.1 72 1] 0.002
} -result ok

test model-c {C seen with LB open against the Tcl model} -body {
    set log [spice c [drive $lm lb]]
    near [figure $log cin] [capacitance 18 2.1 72 1] 0.01
} -result ok

test model-two-turns {L of two turns against the Tcl model} -body {
    set log [spice two [drive {w=10u s=2.1u d=66u nr_r=2} 0]]
    near [figure $log zl] [inductance 10 2.1 66 2] 0.002
} -result ok

# Refusals

test refuse-q-under {a spiral just under Q = 20 from metal alone is refused} -body {
    spice q_under [drive {w=15.85u s=2.1u d=72u nr_r=1} 0]
} -returnCodes error -match glob -result {*r_refused_topmetal2_q_under_20_at_20ghz*}

test refuse-q-over {a spiral just over Q = 20 from metal alone is accepted} -body {
    set log [spice q_over [drive {w=15.9u s=2.1u d=72u nr_r=1} 0]]
    near [figure $log zl] [inductance 15.9 2.1 72 1] 0.002
} -result ok

test refuse-missing {a missing size is refused} -body {
    spice missing [drive {w=18u d=72u nr_r=1} 0]
} -returnCodes error -match glob -result {*r_refused_size_missing_or_not_positive*}

test refuse-negative {a negative size is refused} -body {
    spice negative [drive {w=-18u s=2.1u d=72u nr_r=1} 0]
} -returnCodes error -match glob -result {*r_refused_size_missing_or_not_positive*}

test refuse-text {a size that is not a number fails} -body {
    spice text [drive {w=wide s=2.1u d=72u nr_r=1} 0]
} -returnCodes error -match glob -result {*Undefined parameter \[wide\]*}

test refuse-turns {a part of a turn is refused} -body {
    spice turns [drive {w=18u s=2.1u d=72u nr_r=1.5} 0]
} -returnCodes error -match glob -result {*r_refused_nr_r_not_whole*}

# Coupling by a K card in an included file

# Two spirals inside a subcircuit, one driven, the other open
proc coupled {} {
    return ".include cards.spice
.subckt pair a b
xl1 a 0 0 inductor2 w=18u s=2.1u d=72u nr_r=1
xl2 b 0 0 inductor2 w=18u s=2.1u d=72u nr_r=1
.ends
xdut la lb pair
i1 0 la dc 0 ac 1
.control
set num_threads=1
ac lin 1 1e9 1e9
let ratio = mag(v(lb) / v(la))
echo \"ratio \$&ratio\"
.endc
.end"
}

test k-card {one K card on l.xdut.xl1.l1 couples the two spirals} -body {
    # R equals omega L at 1 GHz, because Q is 20 at 20 GHz, so the open
    # spiral sees k / sqrt(2) of the driven one's voltage
    set with [figure [spice k_with [coupled] {cards.spice {k1 l.xdut.xl1.l1 l.xdut.xl2.l1 0.05}}] ratio]
    set without [figure [spice k_without [coupled] {cards.spice {* no coupling}}] ratio]
    list [near $with [expr {0.05 / sqrt(2)}] 0.02] [expr {$without < 0.005}]
} -result {ok 1}

finish
