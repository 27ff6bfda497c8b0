# Tests of the invariant check

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::check

set pi [expr {acos(-1.0)}]

# One section with the gate line's impedance and cutoff given, and a drain line at 50 ohm unless given
# Both lines get the same phase, sqrt(LC) = 1/(pi fc), whatever their impedances.
proc section {name gate_z0 fc {phase 1.0} {drain_z0 50}} {
    global pi
    set cg [expr {1 / ($pi * $gate_z0 * $fc * 1e9)}]
    set lg [expr {$gate_z0 * $gate_z0 * $cg}]
    set cd [expr {1 / ($pi * $drain_z0 * $fc * 1e9)}]
    set ld [expr {$drain_z0 * $drain_z0 * $cd}]

    # Scale both gate elements, which moves the phase and keeps the impedance
    set lg [expr {$lg * $phase}]
    set cg [expr {$cg * $phase}]
    return [dict create name $name lg_ph [expr {$lg * 1e12}] cg_ff [expr {$cg * 1e15}] \
        ld_ph [expr {$ld * 1e12}] cd_ff [expr {$cd * 1e15}]]
}

# Sizes of a design of the given sections
proc design {args} {
    return [dict create spec {z0_ohm 50 bandwidth_ghz 20} sections $args]
}

# One MOS record
proc mos {name model vgs vgd vds {vdb 0.5} {vsb 0}} {
    return [dict create kind mos name $name model $model vgs $vgs vgd $vgd vds $vds vdb $vdb vsb $vsb]
}

# Verdict of one invariant
proc verdict {result} {
    lindex $result 0
}

# Impedance

test z0-inside {Z0 off by 9.9% passes} -body {
    verdict [::ladder::check::judge_z0 [design [section s1 54.95 32]]]
} -result PASS

test z0-outside {Z0 off by 10.1% fails} -body {
    verdict [::ladder::check::judge_z0 [design [section s1 55.05 32]]]
} -result FAIL

test z0-low {Z0 10.1% low fails} -body {
    verdict [::ladder::check::judge_z0 [design [section s1 44.95 32]]]
} -result FAIL

test z0-worst {the worst section is named in either order} -body {
    set a [section near 51 32]
    set b [section far 54 32]
    list [lindex [::ladder::check::judge_z0 [design $a $b]] 1] [lindex [::ladder::check::judge_z0 [design $b $a]] 1]
} -match glob -result {{z0: worst far,*} {z0: worst far,*}}

test z0-drain-high-inside {a drain line 9.9% high passes} -body {
    verdict [::ladder::check::judge_z0 [design [section s1 50 32 1.0 54.95]]]
} -result PASS

test z0-drain-high-outside {a drain line 10.1% high fails and is shown} -body {
    ::ladder::check::judge_z0 [design [section s1 50 32 1.0 55.05]]
} -match glob -result {FAIL {z0: worst s1, gate 50.00 ohm and drain 55.05 ohm, 10.1% off*}}

test z0-drain-low-inside {a drain line 9.9% low passes} -body {
    verdict [::ladder::check::judge_z0 [design [section s1 50 32 1.0 45.05]]]
} -result PASS

test z0-drain-low-outside {a drain line 10.1% low fails and is shown} -body {
    ::ladder::check::judge_z0 [design [section s1 50 32 1.0 44.95]]
} -match glob -result {FAIL {z0: worst s1, gate 50.00 ohm and drain 44.95 ohm, 10.1% off*}}

test z0-drain-worst {a drain line further off than another section's gate line is named in either order} -body {
    set a [section gate_off 54 32]
    set b [section drain_off 50 32 1.0 45.5]
    list [lindex [::ladder::check::judge_z0 [design $a $b]] 1] [lindex [::ladder::check::judge_z0 [design $b $a]] 1]
} -match glob -result {{z0: worst drain_off,*} {z0: worst drain_off,*}}

test z0-drain-either {a drain line past the limit fails first or last} -body {
    set a [section good 50 32]
    set b [section bad 50 32 1.0 55.05]
    list [::ladder::check::judge_z0 [design $a $b]] [::ladder::check::judge_z0 [design $b $a]]
} -match glob -result {{FAIL {z0: worst bad,*}} {FAIL {z0: worst bad,*}}}

# Phase

test phase-inside {phase off by 4.9% passes} -body {
    verdict [::ladder::check::judge_phase [design [section s1 50 32 1.049]]]
} -result PASS

test phase-outside {phase off by 5.1% fails} -body {
    verdict [::ladder::check::judge_phase [design [section s1 50 32 1.051]]]
} -result FAIL

test phase-worst {the worst section is named in either order} -body {
    set a [section near 50 32 1.01]
    set b [section far 50 32 0.97]
    list [lindex [::ladder::check::judge_phase [design $a $b]] 1] [lindex [::ladder::check::judge_phase [design $b $a]] 1]
} -match glob -result {{phase: worst far,*} {phase: worst far,*}}

test phase-low-inside {gate phase 4.9% short of the drain passes} -body {
    verdict [::ladder::check::judge_phase [design [section s1 50 32 0.951]]]
} -result PASS

test phase-low-outside {gate phase 5.1% short of the drain fails} -body {
    ::ladder::check::judge_phase [design [section s1 50 32 0.949]]
} -match glob -result {FAIL {phase: worst s1, gate and drain phase 5.1% apart*}}

test phase-high-outside-shown {gate phase 5.1% beyond the drain is shown} -body {
    ::ladder::check::judge_phase [design [section s1 50 32 1.051]]
} -match glob -result {FAIL {phase: worst s1, gate and drain phase 5.1% apart*}}

test phase-worst-high {a section with too much phase is named over one with too little in either order} -body {
    set a [section much 50 32 1.04]
    set b [section little 50 32 0.97]
    list [lindex [::ladder::check::judge_phase [design $a $b]] 1] [lindex [::ladder::check::judge_phase [design $b $a]] 1]
} -match glob -result {{phase: worst much,*} {phase: worst much,*}}

test phase-either {too much and too little phase each fail first or last} -body {
    set good [section good 50 32]
    set results {}
    foreach phase {1.051 0.949} {
        set bad [section bad 50 32 $phase]
        lappend results [verdict [::ladder::check::judge_phase [design $good $bad]]] \
            [verdict [::ladder::check::judge_phase [design $bad $good]]]
    }
    return $results
} -result {FAIL FAIL FAIL FAIL}

# Cutoff

test fc-inside {fc at 1.51 times the bandwidth passes} -body {
    verdict [::ladder::check::judge_fc [design [section s1 50 30.2]]]
} -result PASS

test fc-outside {fc at 1.49 times the bandwidth fails} -body {
    verdict [::ladder::check::judge_fc [design [section s1 50 29.8]]]
} -result FAIL

test fc-worst {the lowest cutoff is named in either order} -body {
    set a [section fast 50 35]
    set b [section slow 50 31]
    list [lindex [::ladder::check::judge_fc [design $a $b]] 1] [lindex [::ladder::check::judge_fc [design $b $a]] 1]
} -match glob -result {{fc: worst slow,*} {fc: worst slow,*}}

# Voltages

test vds-inside {Vds of 1.31 V on an lv device passes} -body {
    verdict [::ladder::check::judge_voltages [list [mos m1 sg13_lv_nmos 0.6 -0.71 1.31]]]
} -result PASS

test vds-outside {Vds of 1.33 V on an lv device fails} -body {
    verdict [::ladder::check::judge_voltages [list [mos m1 sg13_lv_nmos 0.6 -0.73 1.33]]]
} -result FAIL

test vgs-outside {Vgs of 1.33 V on an lv device fails} -body {
    verdict [::ladder::check::judge_voltages [list [mos m1 sg13_lv_nmos 1.33 0.2 1.13]]]
} -result FAIL

test hv-inside {Vds of 3.3 V on an hv device passes} -body {
    verdict [::ladder::check::judge_voltages [list [mos p1 sg13_hv_pmos -1.8 1.5 -3.3]]]
} -result PASS

test junction-drain {a 1.7 V drain junction passes} -body {
    verdict [::ladder::check::judge_voltages [list [mos m2 sg13_lv_nmos 0.65 -0.6 1.25 1.7 0.45]]]
} -result PASS

test junction-outside {a 12.1 V drain junction fails} -body {
    verdict [::ladder::check::judge_voltages [list [mos m2 sg13_hv_nmos 0.65 -0.6 1.25 12.1 0.45]]]
} -result FAIL

test voltages-worst {the worst device is named in either order} -body {
    set a [mos low sg13_lv_nmos 0.6 -0.5 1.1]
    set b [mos high sg13_lv_nmos 0.6 -0.6 1.2]
    list [lindex [::ladder::check::judge_voltages [list $a $b]] 1] [lindex [::ladder::check::judge_voltages [list $b $a]] 1]
} -match glob -result {{voltages: worst high Vds 1.200 V*} {voltages: worst high Vds 1.200 V*}}

test vgd-inside {Vgd of -1.31 V on an lv device passes} -body {
    ::ladder::check::judge_voltages [list [mos m1 sg13_lv_nmos -0.2 -1.31 1.11 1.11]]
} -match glob -result {PASS {voltages: worst m1 Vgd 1.310 V against the oxide limit of 1.32 V*}}

test vgd-outside {Vgd of -1.33 V on an lv device fails} -body {
    ::ladder::check::judge_voltages [list [mos m1 sg13_lv_nmos -0.2 -1.33 1.13 1.13]]
} -match glob -result {FAIL {voltages: worst m1 Vgd 1.330 V against the oxide limit of 1.32 V*}}

test vgd-outside-positive {Vgd of +1.33 V on an lv device fails} -body {
    ::ladder::check::judge_voltages [list [mos m1 sg13_lv_nmos 1.0 1.33 -0.33 -0.33 0]]
} -match glob -result {FAIL {voltages: worst m1 Vgd 1.330 V*}}

test vsb-inside {a source junction of 11.9 V passes against 12 V} -body {
    ::ladder::check::judge_voltages [list [mos m1 sg13_lv_nmos 0.5 0.6 -0.1 11.8 11.9]]
} -match glob -result {PASS {voltages: worst m1 Vsb 11.900 V against the junction limit of 12 V*}}

test vsb-outside {a source junction of 12.1 V fails} -body {
    ::ladder::check::judge_voltages [list [mos m1 sg13_lv_nmos 0.5 0.6 -0.1 12.0 12.1]]
} -match glob -result {FAIL {voltages: worst m1 Vsb 12.100 V against the junction limit of 12 V*}}

test hv-nmos-inside {Vds of 3.62 V on an hv NMOS passes} -body {
    ::ladder::check::judge_voltages [list [mos n1 sg13_hv_nmos 1.5 -2.12 3.62 3.62]]
} -match glob -result {PASS {voltages: worst n1 Vds 3.620 V against the oxide limit of 3.63 V*}}

test hv-nmos-outside {Vds of 3.64 V on an hv NMOS fails} -body {
    ::ladder::check::judge_voltages [list [mos n1 sg13_hv_nmos 1.5 -2.14 3.64 3.64]]
} -match glob -result {FAIL {voltages: worst n1 Vds 3.640 V against the oxide limit of 3.63 V*}}

test hv-pmos-inside {Vgs of -3.62 V on an hv PMOS passes} -body {
    ::ladder::check::judge_voltages [list [mos p1 sg13_hv_pmos -3.62 -1.0 -2.62 -2.62]]
} -match glob -result {PASS {voltages: worst p1 Vgs 3.620 V against the oxide limit of 3.63 V*}}

test hv-pmos-outside {Vgs of -3.64 V on an hv PMOS fails} -body {
    ::ladder::check::judge_voltages [list [mos p1 sg13_hv_pmos -3.64 -1.0 -2.64 -2.64]]
} -match glob -result {FAIL {voltages: worst p1 Vgs 3.640 V against the oxide limit of 3.63 V*}}

test voltages-kind-worst {an lv device at 1.2 V is worse than an hv device at 3.0 V in either order} -body {
    set lv [mos lv1 sg13_lv_nmos 0.6 -0.6 1.2 1.2]
    set hv [mos hv1 sg13_hv_nmos 1.5 -1.5 3.0 3.0]
    list [lindex [::ladder::check::judge_voltages [list $lv $hv]] 1] [lindex [::ladder::check::judge_voltages [list $hv $lv]] 1]
} -match glob -result {{voltages: worst lv1 Vds 1.200 V*} {voltages: worst lv1 Vds 1.200 V*}}

test voltages-junction-worst {a drain junction at 96% of 12 V is worse than a Vds at 95% of 1.32 V in either order} -body {
    set oxide [mos m1 sg13_lv_nmos 0.6 -0.654 1.254 1.254]
    set junction [mos m2 sg13_hv_nmos 1.0 -1.0 2.0 11.52 9.52]
    list [lindex [::ladder::check::judge_voltages [list $oxide $junction]] 1] \
        [lindex [::ladder::check::judge_voltages [list $junction $oxide]] 1]
} -match glob -result {{voltages: worst m2 Vdb 11.520 V against the junction limit*} {voltages: worst m2 Vdb 11.520 V against the junction limit*}}

test voltages-either {an hv device past 3.63 V fails first or last} -body {
    set good [mos m1 sg13_lv_nmos 0.6 -0.6 1.2 1.2]
    set bad [mos n1 sg13_hv_nmos 1.5 -2.14 3.64 3.64]
    list [verdict [::ladder::check::judge_voltages [list $good $bad]]] [verdict [::ladder::check::judge_voltages [list $bad $good]]]
} -result {FAIL FAIL}

test voltages-none {no operating point is a failure, not a pass} -body {
    verdict [::ladder::check::judge_voltages {}]
} -result FAIL

# Records

test record-read {a record of the gain cell's form is read} -setup {
    set path [makeFile "mos x1.xm1 sg13_lv_nmos vgs=0.64 vgd=0.02 vds=0.62 vdb=0.62 vsb=0" good.txt]
} -body {
    dict get [lindex [::ladder::check::read_records $path] 0] vds
} -cleanup {
    removeFile good.txt
} -result 0.62

test record-garbled {a garbled voltage fails} -setup {
    set path [makeFile "mos x1.xm1 sg13_lv_nmos vgs=0.64 vgd=0.02 vds=0,62 vdb=0.62 vsb=0" garbled.txt]
} -body {
    ::ladder::check::read_records $path
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*:1: cannot read vds=0,62}

test record-model {a model without a rating fails} -setup {
    set path [makeFile "mos x1.q1 npn13G2 vgs=0.64 vgd=0.02 vds=0.62 vdb=0.62 vsb=0" npn.txt]
} -body {
    ::ladder::check::read_records $path
} -cleanup {
    removeFile npn.txt
} -returnCodes error -match glob -result {*no rating for the model npn13G2}

test record-hex {a voltage written in hexadecimal fails} -setup {
    set path [makeFile "mos x1.xm1 sg13_lv_nmos vgs=0.64 vgd=0.02 vds=0x1 vdb=0.62 vsb=0" hex.txt]
} -body {
    ::ladder::check::read_records $path
} -cleanup {
    removeFile hex.txt
} -returnCodes error -match glob -result {*:1: cannot read vds=0x1}

test record-nan {a voltage of nan fails} -setup {
    set path [makeFile "mos x1.xm1 sg13_lv_nmos vgs=0.64 vgd=nan vds=0.62 vdb=0.62 vsb=0" nan.txt]
} -body {
    ::ladder::check::read_records $path
} -cleanup {
    removeFile nan.txt
} -returnCodes error -match glob -result {*:1: cannot read vgd=nan}

test record-short {a record without its Vsb fails} -setup {
    set path [makeFile "mos x1.xm1 sg13_lv_nmos vgs=0.64 vgd=0.02 vds=0.62 vdb=0.62" short.txt]
} -body {
    ::ladder::check::read_records $path
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result {*:1: not a MOS or resistor record*}

test record-empty {a record file without a device fails} -setup {
    set path [makeFile "" empty.txt]
} -body {
    ::ladder::check::read_records $path
} -cleanup {
    removeFile empty.txt
} -returnCodes error -match glob -result {*holds no record}

test record-missing {a missing record file fails} -body {
    ::ladder::check::read_records [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*cannot be read}

# Sizes

test sizes-garbled {a sizes file that is not a dictionary fails} -setup {
    set path [makeFile "# sizes\nspec {z0_ohm 50} sections" broken.tcl]
} -body {
    ::ladder::check::read_sizes $path
} -cleanup {
    removeFile broken.tcl
} -returnCodes error -match glob -result {*is not a dictionary of sizes}

test sizes-missing {a missing sizes file fails} -body {
    ::ladder::check::read_sizes [file join [temporaryDirectory] none.tcl]
} -returnCodes error -match glob -result {*none.tcl cannot be read}

test sizes-no-value {a section without its drain capacitance fails} -body {
    set section [section s1 50 32]
    dict unset section cd_ff
    ::ladder::check::judge [design $section] {}
} -returnCodes error -result {check: section s1 has no cd_ff}

test sizes-text {a section whose inductance is text fails} -body {
    set section [section s1 50 32]
    dict set section lg_ph 494p
    ::ladder::check::judge [design $section] {}
} -returnCodes error -result {check: section s1 gives lg_ph as 494p, which is not a positive number}

test sizes-negative {a section of negative inductance and capacitance fails} -body {
    set good [section s1 50 32]
    set bad [section s2 50 32]
    foreach key {lg_ph cg_ff} {
        dict set bad $key [expr {-[dict get $bad $key]}]
    }
    ::ladder::check::judge [design $good $bad] {}
} -returnCodes error -match glob -result {check: section s2 gives lg_ph as -*, which is not a positive number}

test sizes-zero {a section of zero drain capacitance fails} -body {
    set section [section s1 50 32]
    dict set section cd_ff 0
    ::ladder::check::judge [design $section] {}
} -returnCodes error -result {check: section s1 gives cd_ff as 0, which is not a positive number}

test sizes-no-z0 {sizes without Z0 in the spec fail} -body {
    ::ladder::check::judge [dict create spec {bandwidth_ghz 20} sections [list [section s1 50 32]]] {}
} -returnCodes error -result {check: the spec has no z0_ohm}

test sizes-no-section {sizes without sections fail} -body {
    ::ladder::check::judge [design] {}
} -returnCodes error -result {check: the sizes hold no section}

test main-fails {the step exits with an error when an invariant fails} -setup {
    set path [makeFile "# sizes\n[list spec {z0_ohm 50 bandwidth_ghz 20}]\n[list sections [list [section s1 60 32]]]" bad.tcl]
    set op [makeFile "mos m1 sg13_lv_nmos vgs=0.6 vgd=-0.5 vds=1.1 vdb=1.1 vsb=0" op.txt]
} -body {
    ::ladder::check::main [list -sizes $path -op $op]
} -cleanup {
    removeFile bad.tcl
    removeFile op.txt
} -returnCodes error -result {check: 1 of 4 invariants failed}

# Command line

set friar [file join $root bin friar-ladder]

# Run friar-ladder check and give its exit code and output
proc run_check {sizes op args} {
    global friar
    puts "running friar-ladder check -sizes [file tail $sizes] -op [file tail $op] $args"
    set status [catch {exec [info nameofexecutable] $friar check -sizes $sizes -op $op {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code [string trimright [regsub {\nchild process exited abnormally$} $output ""]]
}

test command-pass {the command exits 0 when every invariant holds} -setup {
    set path [makeFile "# sizes\n[list spec {z0_ohm 50 bandwidth_ghz 20}]\n[list sections [list [section s1 50 32] [section s2 52 31]]]" good_sizes.tcl]
    set op [makeFile "mos m1 sg13_hv_nmos vgs=1.5 vgd=-2.12 vds=3.62 vdb=3.62 vsb=0" hv_op.txt]
} -body {
    lassign [run_check $path $op] code output
    list $code [lindex [split $output "\n"] end]
} -cleanup {
    removeFile good_sizes.tcl
    removeFile hv_op.txt
} -result {0 {check: every chosen invariant holds (z0, phase, fc, voltages, currents)}}

test command-vgd {the command exits 1 on a Vgd just past the lv limit} -setup {
    set path [makeFile "# sizes\n[list spec {z0_ohm 50 bandwidth_ghz 20}]\n[list sections [list [section s1 50 32]]]" vgd_sizes.tcl]
    set op [makeFile "mos m1 sg13_lv_nmos vgs=-0.2 vgd=-1.33 vds=1.13 vdb=1.13 vsb=0" vgd_op.txt]
} -body {
    lassign [run_check $path $op] code output
    list $code [regexp -inline -line {^FAIL .*$} $output] [lindex [split $output "\n"] end]
} -cleanup {
    removeFile vgd_sizes.tcl
    removeFile vgd_op.txt
} -match glob -result {1 {{FAIL voltages: worst m1 Vgd 1.330 V against the oxide limit of 1.32 V*}} {check: 1 of 4 invariants failed}}

test command-drain {the command exits 1 on a drain line just past 10% low} -setup {
    set path [makeFile "# sizes\n[list spec {z0_ohm 50 bandwidth_ghz 20}]\n[list sections [list [section s1 50 32 1.0 44.95] [section s2 50 32]]]" drain_sizes.tcl]
    set op [makeFile "mos m1 sg13_lv_nmos vgs=0.6 vgd=-0.5 vds=1.1 vdb=1.1 vsb=0" drain_op.txt]
} -body {
    lassign [run_check $path $op] code output
    list $code [regexp -inline -line {^FAIL .*$} $output]
} -cleanup {
    removeFile drain_sizes.tcl
    removeFile drain_op.txt
} -match glob -result {1 {{FAIL z0: worst s1, gate 50.00 ohm and drain 44.95 ohm*}}}

test command-no-sizes {the command exits 1 when the sizes file is missing} -setup {
    set op [makeFile "mos m1 sg13_lv_nmos vgs=0.6 vgd=-0.5 vds=1.1 vdb=1.1 vsb=0" lone_op.txt]
} -body {
    run_check [file join [temporaryDirectory] none.tcl] $op
} -cleanup {
    removeFile lone_op.txt
} -match glob -result {1 {check: *none.tcl cannot be read}}

test command-sizes-only {the line invariants alone are judged without any record} -setup {
    set path [makeFile "# sizes\n[list spec {z0_ohm 50 bandwidth_ghz 20}]\n[list sections [list [section s1 50 32]]]" line_sizes.tcl]
} -body {
    lassign [run_check $path "" -invariants z0,phase,fc] code output
    list $code [llength [regexp -all -inline -line {^PASS .*$} $output]] [regexp {voltages} $output] \
        [lindex [split $output "\n"] end]
} -cleanup {
    removeFile line_sizes.tcl
} -result {0 3 0 {check: every chosen invariant holds (z0, phase, fc)}}

test command-voltages-without-records {the voltage invariant alone fails without any record} -setup {
    set path [makeFile "# sizes\n[list spec {z0_ohm 50 bandwidth_ghz 20}]\n[list sections [list [section s1 50 32]]]" bare_sizes.tcl]
} -body {
    lassign [run_check $path "" -invariants voltages] code output
    list $code [lindex [split $output "\n"] end]
} -cleanup {
    removeFile bare_sizes.tcl
} -result {1 {check: 1 of 1 invariants failed}}

foreach {name chosen message} {
    unknown  z0,gain  {check: no invariant gain, only z0, phase, fc, voltages, currents}
    empty    {}       {check: no invariant chosen, expected some of z0, phase, fc, voltages, currents}
} {
    test command-invariants-$name "an $name choice of invariants fails" -setup {
        set path [makeFile "# sizes\n[list spec {z0_ohm 50 bandwidth_ghz 20}]\n[list sections [list [section s1 50 32]]]" $name.tcl]
    } -body {
        run_check $path "" -invariants $chosen
    } -cleanup {
        removeFile $name.tcl
    } -result [list 1 $message]
}

# Resistor currents

# Resistor record as read_records gives it
proc res {name w current contacts} {
    return [dict create kind res name $name model rppd w $w i $current contacts $contacts]
}

foreach {name w current contacts verdict} {
    width-inside    10 11.99e-3 100 PASS
    width-past      10 12.01e-3 100 FAIL
    contacts-inside 20 8.99e-3  30  PASS
    contacts-past   20 9.01e-3  30  FAIL
} {
    test current-$name "an rppd of $w um with $contacts contacts at [expr {$current * 1e3}] mA is $verdict" -body {
        verdict [::ladder::check::judge_currents [list [res rd $w $current $contacts]]]
    } -result $verdict
}

test current-worst {the worst resistor and limit are named in either order} -body {
    set width [res ra 10 11.0e-3 100]
    set contacts [res rb 20 8.95e-3 30]
    list [lindex [::ladder::check::judge_currents [list $width $contacts]] 1] \
        [lindex [::ladder::check::judge_currents [list $contacts $width]] 1]
} -match glob -result {{currents: worst rb 8.950 mA against 9.000 mA, the rppd limit per contact, over 2 resistors} {currents: worst rb 8.950 mA*}}

test current-none {without a resistor record the currents are not judged, and say so} -body {
    ::ladder::check::judge_currents [list [mos m1 sg13_lv_nmos 0.6 0.1 0.5]]
} -result {N/A {currents: no resistor record was given, so no current was judged}}

foreach {name line message} {
    model    {res r1 rhigh w=10 i=1e-3 contacts=10}  {no current limit for the resistor model rhigh}
    garbled  {res r1 rppd w=10 i=one contacts=10}    {cannot read i=one}
    twice    {res r1 rppd w=10 w=10 contacts=10}     {a value is given twice or missing}
    zero     {res r1 rppd w=10 i=1e-3 contacts=0}    {a width of 10 um and 0 contacts cannot carry a current}
} {
    test record-res-$name "a resistor record with $name values fails" -setup {
        set path [makeFile $line res.txt]
    } -body {
        ::ladder::check::read_records $path
    } -cleanup {
        removeFile res.txt
    } -returnCodes error -match glob -result "*:1: $message"
}

test record-res-read {a resistor record is read beside MOS records} -setup {
    set path [makeFile "mos x1.xm1 sg13_lv_nmos vgs=0.64 vgd=0.02 vds=0.62 vdb=0.62 vsb=0\nres x1.rd rppd w=10 i=5e-3 contacts=40" mixed.txt]
} -body {
    set records [::ladder::check::read_records $path]
    list [llength $records] [dict get [lindex $records 1] contacts] [verdict [::ladder::check::judge_currents $records]]
} -cleanup {
    removeFile mixed.txt
} -result {2 40 PASS}

finish
