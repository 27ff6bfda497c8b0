# Tests of a specification sized on its own bias DC records

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::check
package require ladder::bias
package require ladder::biasrecords

set friar [file join $root bin friar-ladder]
set case [file join tests cases records vdl_1v8.spec]
set committed [file join $root tables bias bias_dc.csv]
set build [file join [temporaryDirectory] build]

# Read a file whole
proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Write a file whole
proc spill {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# Write a copy of the committed records with one line changed or left out
proc records_with {name from to} {
    global committed
    set text [slurp $committed]
    if {[string first $from $text] < 0} {
        error "records.test: the committed records hold no '$from'"
    }
    set path [file join [temporaryDirectory] $name.csv]
    spill $path [string map [list $from $to] $text]
    return $path
}

# Run the size step in the project, giving its exit code, output and errors
proc run_size {args} {
    global root friar
    set output [file join [temporaryDirectory] output.txt]
    set errors [file join [temporaryDirectory] errors.txt]
    set code 0
    if {[catch {exec tclsh $friar size {*}$args > $output 2> $errors} message options]} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "cannot run friar-ladder: $message"
        }
        set code [lindex $errorcode 2]
    }
    return [list $code [slurp $output] [slurp $errors]]
}

# Size with an empty tables folder, which stops the step after it has read the records
proc size_stopped {args} {
    set empty [file join [temporaryDirectory] no_tables]
    file mkdir $empty
    run_size -tables $empty -out [file join [temporaryDirectory] stopped dist_amp.tcl] {*}$args
}

# Run make in the project with the case's specification and build folder
# The passes, each bias DC run and the steps' verdicts are printed as they
# come, since the two passes and the check take several minutes. Returns
# the exit code and the output, stderr included.
proc run_make {args} {
    global root case build
    puts "records.test: make SPEC=$case BUILD=... $args"
    set began [clock seconds]
    set pipe [open |[list make -C $root --no-print-directory SPEC=$case BUILD=$build {*}$args 2>@1] r]
    set output ""
    while {[gets $pipe line] >= 0} {
        append output $line \n
        if {[regexp {^(make: |bias_dc: |size: wrote |size: bias DC records |size: note |PASS |FAIL |check: )} $line]} {
            puts [format "records.test: %4d s  %s" [expr {[clock seconds] - $began}] $line]
        }
    }
    set code 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    puts [format "records.test: make %s took %d s" $args [expr {[clock seconds] - $began}]]
    list $code $output
}

# Hash the committed records and every committed view that the tool writes
proc committed_files {} {
    global root
    set found {}
    foreach pattern {tables/bias/*.csv xschem/*.sch xschem/*.sym netlist/*.spice benches/*.sp models/*.spice} {
        foreach path [lsort [glob -nocomplain -directory $root $pattern]] {
            lappend found [file tail $path] [exec sha1sum $path]
        }
    }
    return $found
}

set before [committed_files]

# Records that the size step reads

test lacking-every-case {the committed records hold no case of another drain-line supply, and the step says how to measure them} -body {
    set out [file join [temporaryDirectory] lacking dist_amp.tcl]
    lassign [run_size -spec [file join $root $case] -out $out] code output errors
    list $code $output [string match "size: the bias DC records in $committed lack 83 of the 83 cases of *vdl_1v8.spec,\
        the first ss bcs -40 C at VDL 1.620 V and VDD 1.080 V, since they were measured on another design's supplies\
        (4 stages, M1 99 um in 18 fingers, *); make SPEC=*vdl_1v8.spec BUILD=FOLDER size measures*" $errors] [file exists $out]
} -result {1 {} 1 0}

test lacking-one-case {records without the tt case are refused, naming it} -body {
    set records [records_with one_lacking "\ntt,tt,typ,27," "\n#,tt,typ,27,"]
    lassign [size_stopped -records $records] code output errors
    list $code $output [string match "*lack 1 of the 83 cases of *dist_amp.spec, the first tt typ 27 C at VDL 2.000 V and VDD 1.200 V,*" $errors]
} -result {1 {} 1}

test every-case {records with every case are read, and the design that they were measured on is named} -body {
    lassign [size_stopped -records $committed] code output errors
    list $code [string trim $output] [string match "tables: *no_tables* is missing*" $errors]
} -result [list 1 "size: bias DC records of 4 stages, M1 99 um in 18 fingers, a mirror of 42 fingers, RD 10 um by 1.65 um, from $committed" 1]

test records-unnamed {records that name no design are said to be so} -body {
    set records [records_with unnamed "\n# 4 stages, M1 99 um" "\n# M1 99 um"]
    lassign [size_stopped -records $records] code output errors
    list $code [string trim $output]
} -result [list 1 "size: bias DC records of a design that the file does not name, from [file join [temporaryDirectory] unnamed.csv]"]

test records-missing {a records file that is not there fails before the sizing} -body {
    lassign [size_stopped -records [file join [temporaryDirectory] nothing.csv]] code output errors
    list $code $output $errors
} -result [list 1 {} "bias: no bias DC records at [file join [temporaryDirectory] nothing.csv]\n"]

test records-garbled {a garbled current fails before the sizing, naming the line and the field} -body {
    set line [lindex [split [slurp $committed] "\n"] 4]
    set records [records_with garbled $line [join [lreplace [split $line ,] 10 10 0.4x2] ,]]
    lassign [size_stopped -records $records] code output errors
    list $code $output $errors
} -result [list 1 {} "bias: [file join [temporaryDirectory] garbled.csv]:5: cannot read idd_ma 0.4x2\n"]

# Sizing and checking through make on the case's own records

test make-size {make sizes the case on records that its two passes measured, with a line for every bias DC run} -body {
    lassign [run_make size] code output
    set sizes [::ladder::check::read_sizes [file join $build size dist_amp.tcl]]
    set first [file join $build first bias_dc records.csv]
    set second [file join $build second bias_dc records.csv]
    list $code [dict get $sizes spec vdrain_v] \
        [regexp -all -line {^make: (first|second) pass of } $output] \
        [regexp -all -line {^bias_dc: \d+ of 83, } $output] \
        [llength [glob -nocomplain -directory [file join $build first bias_dc] case*]] \
        [llength [glob -nocomplain -directory [file join $build second bias_dc] case*]] \
        [regexp -line "^size: bias DC records of 4 stages, .*, from [file join $build first bias_dc records.csv]\$" $output] \
        [regexp -line "^size: bias DC records of 4 stages, .*, from [file join $build second bias_dc records.csv]\$" $output]
} -result {0 1.8 2 166 83 83 1 1}

test make-check {make checks the case, with its rebuilt records held to those that its sizing read} -body {
    lassign [run_make check] code output
    set rebuilt [file join $build bias_dc records.csv]
    set read [file join $build second bias_dc records.csv]
    list $code [regexp -all -line {^PASS (z0|phase|fc|voltages|currents):} $output] \
        [string match "*-against $read\n*" $output] \
        [::ladder::bias::records_design $rebuilt] \
        [::ladder::biasrecords::compare [::ladder::bias::read_records $read] [::ladder::bias::read_records $rebuilt]]
} -match glob -result {0 5 1 {4 stages, M1 * um in * fingers, a mirror of * fingers, RD * um by * um} {}}

test make-garbled {make stops on garbled records of the second pass, naming the line} -body {
    set read [file join $build second bias_dc records.csv]
    set kept [slurp $read]
    set lines [split $kept "\n"]
    spill $read [join [lreplace $lines 3 3 [join [lreplace [split [lindex $lines 3] ,] 7 7 nokit] ,]] "\n"]
    lassign [run_make size] code output
    list $code [regexp -line "^bias: $read:4: cannot read cells_ma nokit\$" $output]
} -cleanup {
    spill $read $kept
} -result {2 1}

test committed-untouched {sizing and checking the case leaves the committed records and views alone} -body {
    expr {[committed_files] eq $before}
} -result 1

finish
