# Tests of the Makefile on a specification of its own

source [file join [file dirname [file normalize [info script]]] common.tcl]

set case [file join tests cases make low_gain.spec]
set build [file join [temporaryDirectory] build]
set views [file join $build views]

# Run make in the project with the case's specification and build folder
# The case keeps the committed supplies, so it is sized from the committed
# records, which hold its cases, rather than measuring its own on two
# passes; tests/records.test measures a case's own. Returns the exit code
# and the output, stderr included.
proc run_make {args} {
    global root case build
    puts "running make SPEC=$case BUILD=... RECORDS=tables/bias/bias_dc.csv $args"
    set status [catch {exec make -C $root --no-print-directory SPEC=$case BUILD=$build RECORDS=tables/bias/bias_dc.csv \
        {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code [regsub {\nchild process exited abnormally$} $output ""]
}

# Hash every committed view that the tool writes
proc committed_views {} {
    global root
    set found {}
    foreach pattern {xschem/*.sch xschem/*.sym netlist/*.spice benches/*.sp models/*.spice} {
        foreach path [lsort [glob -nocomplain -directory $root $pattern]] {
            lappend found [file tail $path] [exec sha1sum $path]
        }
    }
    return $found
}

set before [committed_views]

test size-case {make sizes a case of its own into BUILD and prints the report once} -body {
    lassign [run_make size] code output
    set sizes [::ladder::check::read_sizes [file join $build size dist_amp.tcl]]
    list $code [dict get $sizes spec s21_mid_db] [regexp -all -line {^size: \S+ +ss bcs -40 C 1\.8 V } $output] \
        [file exists [file join $build size dist_amp.report]]
} -setup {
    package require ladder::check
} -result {0 7.5 1 1}

test netlist-case {the views of another specification go under BUILD/views} -body {
    lassign [run_make netlist] code output
    set found {}
    foreach path {xschem/dist_amp.sch xschem/inductor2.sym netlist/gain_cell.spice netlist/bias.spice
            netlist/dist_amp.spice benches/sparam.sp models/dist_amp_k.spice} {
        lappend found [file exists [file join $views $path]]
    }
    list $code $found
} -result {0 {1 1 1 1 1 1 1}}

test committed-untouched {sizing and netlisting another specification leaves the committed views alone} -body {
    expr {[committed_views] eq $before}
} -result 1

test failed-predict {a prediction whose bench fails leaves no curve behind, and the next run makes it} -body {
    set curve [file join $build predict tt_s21.csv]
    file delete -force [file join $build predict]
    lassign [run_make PDK_ROOT=/opt/nopdk $curve] failed_code failed_output
    set left [glob -nocomplain -directory [file join $build predict] *.csv *.svg]
    lassign [run_make $curve] code output
    list $failed_code [regexp {nopdk} $failed_output] $left $code [file exists $curve] \
        [file exists [file join $build predict tt_ngspice.csv]]
} -result {2 1 {} 0 1 1}

test failed-tool-log {a failed ngspice run prints the lines of its log that say why} -setup {
    set bin [file join [temporaryDirectory] fake]
    file mkdir $bin
    set fake [file join $bin ngspice]
    set file [open $fake w]
    puts $file "#!/bin/sh\necho 'Circuit: gain cell'\necho 'Error: could not find library file cornerMOSlv.lib'\nexit 1"
    close $file
    file attributes $fake -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) $bin:$saved
} -body {
    lassign [run_make [file join $build op gain_cell_tt.txt]] code output
    list $code [regexp -line {^ngspice failed, from .*run\.log:$} $output] \
        [regexp -line {^Error: could not find library file cornerMOSlv\.lib$} $output] \
        [file exists [file join $build op gain_cell_tt.txt]]
} -cleanup {
    set ::env(PATH) $saved
} -result {2 1 1 0}

test help {make help lists the targets and the variables} -body {
    lassign [run_make help] code output
    list $code [regexp -all -line {^make [a-z]+ } $output] [regexp {SPEC} $output] [regexp {BUILD} $output]
} -result {0 13 1 1}

test signoff-other-spec {make signoff refuses another specification's build} -body {
    run_make signoff
} -match glob -result {2 {signoff: signoff/dist_amp.toml reads the project's views and build/*}}

finish
