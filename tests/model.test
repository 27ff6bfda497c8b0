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
    near [figure $log zl] [expr {[lindex [series_impedance 18 2.1 72 1 1e9] 1] / (2 * $pi * 1e9)}] 0.002
} -result ok

test model-r {R at 1 GHz against the Tcl model} -body {
    set log [spice r [drive $lm 0]]
    near [figure $log zr] [lindex [series_impedance 18 2.1 72 1 1e9] 0] 0.002
} -result ok

test model-l-stated {L at 20 GHz is the current-sheet L, and 1.04 times it at 1 GHz at most} -body {
    set high [expr {[lindex [series_impedance 10 2.1 23.42 3 20e9] 1] / (2 * $pi * 20e9)}]
    set low [expr {[lindex [series_impedance 10 2.1 23.42 3 1e9] 1] / (2 * $pi * 1e9)}]
    set stated [inductance 10 2.1 23.42 3]
    list [near $high $stated 1e-9] [expr {$low > $stated && $low < 1.04 * $stated}]
} -result {ok 1}

# Three-turn line spiral
set line {w=10u s=2.1u d=23.42u nr_r=3}

test model-dc-drop {1 mA through a three-turn line spiral drops what its TopMetal2 drops} -body {
    set log [spice dc "x1 la 0 0 inductor2 $line
i1 0 la dc 1m
.control
set num_threads=1
op
let drop = v(la)
echo \"drop \$&drop\"
.endc
.end"]

    # 11 mohm per square over centre lines of 8 tan(22.5) (dout - w - 2 t (w + s)) for t = 0 to 2, dout 91.82 um
    set length 0.0
    foreach turn {0 1 2} {
        set length [expr {$length + 8 * tan($pi / 8) * (91.82 - 10 - 2 * $turn * 12.1)}]
    }
    near [figure $log drop] [expr {1e-3 * 0.011 * $length / 10}] 1e-4
} -result ok

# Temperature

# Line spiral's DC resistance by hand at a temperature in C, 3800 ppm/K about 27 C
proc line_by_hand {temperature} {
    global pi
    set length 0.0
    foreach turn {0 1 2} {
        set length [expr {$length + 8 * tan($pi / 8) * (91.82 - 10 - 2 * $turn * 12.1)}]
    }
    return [expr {0.011 * $length / 10 * (1 + 3.8e-3 * ($temperature - 27))}]
}

# Drop in ohm of 1 A through the line spiral at a temperature, with any option lines before
proc line_drop {name temperature {options {}}} {
    global line
    set log [spice $name "x1 la 0 0 inductor2 $line
i1 0 la dc 1
$options
.temp $temperature
.control
set num_threads=1
op
let drop = v(la)
echo \"drop \$&drop\"
.endc
.end"]
    return [figure $log drop]
}

test model-dc-cold {the line spiral's DC R at -40 C by hand and against the Tcl model} -body {
    set drop [line_drop dc_cold -40]
    list [near $drop [line_by_hand -40] 1e-6] [near $drop [dc_resistance 10 2.1 23.42 3 -40] 1e-6]
} -result {ok ok}

test model-dc-hot {the line spiral's DC R at 85 C by hand and against the Tcl model} -body {
    set drop [line_drop dc_hot 85]
    list [near $drop [line_by_hand 85] 1e-6] [near $drop [dc_resistance 10 2.1 23.42 3 85] 1e-6]
} -result {ok ok}

test model-dc-sign {the DC R at 85 C is 1.2204 times 27 C's and at -40 C 0.7454 times} -body {
    set typical [line_drop dc_typical 27]
    set hot [line_drop dc_sign_hot 85]
    set cold [line_drop dc_sign_cold -40]
    list [expr {$cold < $typical && $typical < $hot}] [near [expr {$hot / $typical}] 1.2204 1e-6] \
        [near [expr {$cold / $typical}] 0.7454 1e-6]
} -result {1 ok ok}

test model-tnom {a deck's .options tnom=28 leaves the model's reference at 27 C} -body {
    near [line_drop dc_tnom 85 ".options tnom=28"] [line_by_hand 85] 1e-6
} -result ok

# Take the series branch's impedance at a temperature and a frequency
proc branch {name temperature frequency} {
    global line
    set log [spice $name "x1 la lb 0 inductor2 $line
vlb lb 0 dc 0
i1 0 la dc 0 ac 1
.temp $temperature
.control
set num_threads=1
ac lin 1 $frequency $frequency
let z = v(la) / i(vlb)
let zr = real(z)
let zi = imag(z)
echo \"zr \$&zr\"
echo \"zi \$&zi\"
.endc
.end"]
    return [list [figure $log zr] [figure $log zi]]
}

test model-r-hot {R and X at 20 GHz and 1 GHz at 85 C against the Tcl model} -body {
    set found {}
    foreach frequency {20e9 1e9} {
        lassign [branch r_hot_$frequency 85 $frequency] zr zi
        lassign [series_impedance 10 2.1 23.42 3 $frequency 85] re im
        lappend found [near $zr $re 0.002] [near $zi $im 0.002]
    }
    set found
} -result {ok ok ok ok}

test model-r-cold {R and X at 20 GHz and 1 GHz at -40 C against the Tcl model} -body {
    set found {}
    foreach frequency {20e9 1e9} {
        lassign [branch r_cold_$frequency -40 $frequency] zr zi
        lassign [series_impedance 10 2.1 23.42 3 $frequency -40] re im
        lappend found [near $zr $re 0.002] [near $zi $im 0.002]
    }
    set found
} -result {ok ok ok ok}

# Take the series branch's current at LB, where the shunt capacitance sees no voltage
test model-q-20 {the line spiral's Q at 20 GHz is the stated 20} -body {
    set log [spice q "x1 la lb 0 inductor2 $line
vlb lb 0 dc 0
i1 0 la dc 0 ac 1
.control
set num_threads=1
ac lin 1 20e9 20e9
let z = v(la) / i(vlb)
let q = imag(z) / real(z)
echo \"q \$&q\"
.endc
.end"]
    near [figure $log q] 20 0.01
} -result ok

test model-c {C seen with LB open against the Tcl model} -body {
    set log [spice c [drive $lm lb]]
    near [figure $log cin] [capacitance 18 2.1 72 1] 0.01
} -result ok

test model-two-turns {L of two turns against the Tcl model} -body {
    set log [spice two [drive {w=10u s=2.1u d=66u nr_r=2} 0]]
    near [figure $log zl] [expr {[lindex [series_impedance 10 2.1 66 2 1e9] 1] / (2 * $pi * 1e9)}] 0.002
} -result ok

# Refusals

test refuse-q-under {a spiral just under Q = 20 from metal alone is refused} -body {
    spice q_under [drive {w=15.85u s=2.1u d=72u nr_r=1} 0]
} -returnCodes error -match glob -result {*r_refused_topmetal2_q_under_20_at_20ghz*}

test refuse-q-over {a spiral just over Q = 20 from metal alone is accepted} -body {
    set log [spice q_over [drive {w=15.9u s=2.1u d=72u nr_r=1} 0]]
    near [figure $log zl] [expr {[lindex [series_impedance 15.9 2.1 72 1 1e9] 1] / (2 * $pi * 1e9)}] 0.002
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
    # The open spiral sees w k l1 of the driven one's series impedance,
    # where l1 is L less the reactance that the resistance pair adds at 20 GHz
    set with [figure [spice k_with [coupled] {cards.spice {k1 l.xdut.xl1.l1 l.xdut.xl2.l1 0.05}}] ratio]
    set without [figure [spice k_without [coupled] {cards.spice {* no coupling}}] ratio]
    set l1 [expr {[inductance 18 2.1 72 1] - ([resistance 18 2.1 72 1] - [dc_resistance 18 2.1 72 1]) / (2 * $pi * 20e9)}]
    lassign [series_impedance 18 2.1 72 1 1e9] re im
    list [near $with [expr {2 * $pi * 1e9 * 0.05 * $l1 / hypot($re, $im)}] 0.02] [expr {$without < 0.005}]
} -result {ok 1}

finish
