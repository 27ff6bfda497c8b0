# Tests of the gain cell's extraction and bench

source [file join [file dirname [file normalize [info script]]] common.tcl]

set extracted [file join $root build pex gain_cell.spice]
set bench [file join $root benches gain_cell_y.tcl]

# Read a file whole
proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Extraction

test extraction-ports {the extraction keeps the schematic's port order} -body {
    regexp -inline -line {^\.subckt gain_cell .*$} [slurp $extracted]
} -result {{.subckt gain_cell G D VCAS VSS}}

test extraction-spiral {the spiral is one inductor2 with the drawn sizes} -body {
    source [file join $root build gds gain_cell_lm.tcl]
    set wanted [format "w=%gu s=%gu d=%gu nr_r=1" [dict get $spiral w] [dict get $spiral s] \
        [expr {[dict get $spiral dout] - 2 * [dict get $spiral w]}]]
    set found [regexp -all -inline -line {^X\S+ \S+ \S+ \S+ inductor2 (.*)$} [slurp $extracted]]
    list [expr {[llength $found] / 2}] [string equal [lindex $found 1] $wanted]
} -result {1 1}

test extraction-fingers {the fingers of M1 and M2 come out as two devices of ng 18} -body {
    set found [regexp -all -inline -line {^X\S+ .* sg13_lv_nmos (.*)$} [slurp $extracted]]
    list [expr {[llength $found] / 2}] [lindex $found 1] [lindex $found 3]
} -result {2 {w=99u l=0.13u ng=18} {w=99u l=0.13u ng=18}}

test extraction-wiring {the extraction holds Magic's wiring capacitance} -body {
    set total 0.0
    foreach {line value} [regexp -all -inline -line {^C\S+ \S+ \S+ ([0-9.e+-]+)f$} [slurp $extracted]] {
        set total [expr {$total + $value}]
    }
    expr {$total > 50 ? "ok" : "$total fF"}
} -result ok

# Bench

test bench-schematic {the bench prints every figure for the schematic} -body {
    set output [exec tclsh $bench schematic]
    regexp -line {^schematic +(\S+) +(\S+) +(\S+) +(\S+) +(\S+)$} $output -> current y21_low cin y21 phase
    list [expr {$current > 3 && $current < 5}] [expr {$cin > 100 && $cin < 300}] [expr {$y21 > 20 && $y21 < 45}] \
        [expr {$phase < 0 && $phase > -90}] [regexp -inline -all {(?:Y21|Cin) \S+} [lindex [split $output "\n"] 0]]
} -result {1 1 1 1 {{Y21 0.1G} {Cin 1G} {Y21 10G} {Y21 10G}}}

test bench-step {the bench's Cin and low-frequency Y21 against a step response} -body {
    # A 10 mV step on G gives the gate charge and the drain current step
    set output [exec tclsh $bench schematic]
    regexp -line {^schematic +(\S+) +(\S+) +(\S+) } $output -> current y21_low cin
    set folder [makeDirectory step_run]
    file copy [file join $root tests cases gain_cell_step.sp] [file join $root models inductor2.spice] $folder
    file copy [file join $root netlist gain_cell.spice] [file join $folder cell.spice]
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set log [exec sh -c "cd '$folder' && PDK=ihp-sg13g2 ngspice -b gain_cell_step.sp 2>&1"]
    regexp -line {^figure cstep_ff (\S+)$} $log -> cstep
    regexp -line {^figure gstep_ms (\S+)$} $log -> gstep
    list [near $cin $cstep 0.05] [near $y21_low $gstep 0.05]
} -cleanup {
    removeDirectory step_run
} -result {ok ok}

test bench-missing {the bench fails on a missing netlist} -body {
    exec tclsh $bench probe=[file join [temporaryDirectory] none.spice]
} -returnCodes error -match glob -result {*netlist*is missing*}

test bench-garbled {the bench fails on a garbled netlist} -setup {
    set garbled [makeFile {.subckt gain_cell G D VCAS VSS
XM1 mid1 G VSS VSS sg13_lv_nmos w=wide l=0.13u ng=20
.ends} garbled.spice]
} -body {
    exec tclsh $bench probe=$garbled
} -cleanup {
    removeFile garbled.spice
} -returnCodes error -match glob -result {*ngspice failed on the probe netlist*}

test bench-singular {the bench fails when the operating point cannot be found} -setup {
    set shorted [makeFile {.subckt gain_cell G D VCAS VSS
V1 G VSS dc 0
.ends} shorted.spice]
} -body {
    exec tclsh $bench probe=$shorted
} -cleanup {
    removeFile shorted.spice
} -returnCodes error -match glob -result {*ngspice failed on the probe netlist*}

test bench-no-figure {the bench fails when ngspice stops before the figures} -setup {
    set early [makeFile {.subckt gain_cell G D VCAS VSS
R1 G VSS 1k
.ends
.control
quit 0
.endc} early.spice]
} -body {
    exec tclsh $bench probe=$early
} -cleanup {
    removeFile early.spice
} -returnCodes error -match glob -result {*no figure id_ma for the probe netlist*}

finish
