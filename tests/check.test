# Tests of the invariant check

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::check

set pi [expr {acos(-1.0)}]

# One section with a gate line of impedance and cutoff given, and a drain line at 50 ohm
proc section {name gate_z0 fc {phase 1.0}} {
    global pi
    set cg [expr {1 / ($pi * $gate_z0 * $fc * 1e9)}]
    set lg [expr {$gate_z0 * $gate_z0 * $cg}]
    set cd [expr {1 / ($pi * 50 * $fc * 1e9)}]
    set ld [expr {2500 * $cd}]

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
    return [dict create name $name model $model vgs $vgs vgd $vgd vds $vds vdb $vdb vsb $vsb]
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

test record-empty {a record file without a device fails} -setup {
    set path [makeFile "" empty.txt]
} -body {
    ::ladder::check::read_records $path
} -cleanup {
    removeFile empty.txt
} -returnCodes error -match glob -result {*holds no MOS record}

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

finish
