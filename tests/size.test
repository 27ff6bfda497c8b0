# Tests of the specification reader and the sizing step

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::spec
package require ladder::size
package require ladder::tables

set pi [expr {acos(-1.0)}]
set cases [file join $root tests cases spec]
set spec [::ladder::spec::read_spec [file join $root spec dist_amp.spec]]
set sizes [::ladder::size::size $spec [file join $root tables]]

# Specification

test spec-committed {the committed specification is read} -body {
    list [dict get $spec stages] [dict get $spec bandwidth_ghz] [dict get $spec z0_ohm]
} -result {4 20 50}

foreach {name message} {
    unknown_key.spec  {unknown_key.spec:14: unknown key gain_db}
    missing_key.spec  {missing_key.spec:13: z0_ohm is missing}
    not_number.spec   {not_number.spec:12: power_mw = forty is not a number}
    out_of_range.spec {out_of_range.spec:10: vdrain_v = 5.0 is outside 1.5 to 3.3}
    one_stage.spec    {one_stage.spec:4: stages = 1 is not supported, the tool sizes 2 to 8 stages}
    nine_stages.spec  {nine_stages.spec:4: stages = 9 is not supported, the tool sizes 2 to 8 stages}
    half_stage.spec   {half_stage.spec:4: stages = 4.5 is not a whole number}
    two_values.spec   {two_values.spec:7: expected a key and one value, got 'z0_ohm          50 60'}
    empty.spec        {empty.spec:1: the file holds no keys}
} {
    test spec-[file rootname $name] "the reader refuses $name with its line" -body {
        ::ladder::spec::read_spec [file join $cases $name]
    } -returnCodes error -match glob -result "*$message"
}

test spec-missing-file {a missing specification fails} -body {
    ::ladder::spec::read_spec [file join $cases none.spec]
} -returnCodes error -match glob -result {*none.spec: cannot be read}

# Lines by hand

test hand-cg {Cg is the cell's input, the spiral's capacitance and the tap wiring} -body {
    # Cin = W (Cgg + Cgd) at M1's density from the tt table, VDS 0.6 V
    set m1 [dict get $sizes m1]
    set table [::ladder::tables::read_table [file join $root tables mos_tt_27C.csv]]
    set point [::ladder::tables::lookup $table [dict get $m1 l_um] 0.6 [dict get $m1 density_ua_per_um]]
    set cin [expr {[dict get $m1 w_um] * ([dict get $point cgg_ff_per_um] + [dict get $point cgd_ff_per_um])}]
    set hand [expr {$cin + [dict get $sizes lines spiral c_ff] + 10.0}]
    near [dict get $sizes lines cg_ff] $hand 0.002
} -result ok

test hand-lg {Lg = Z0^2 Cg} -body {
    near [dict get $sizes lines lg_ph] [expr {50.0 * 50.0 * [dict get $sizes lines cg_ff] * 1e-3}] 1e-9
} -result ok

test hand-fc {fc = 1/(pi sqrt(Lg Cg)) is at least 1.5 times 20 GHz} -body {
    set lg [expr {[dict get $sizes lines lg_ph] * 1e-12}]
    set cg [expr {[dict get $sizes lines cg_ff] * 1e-15}]
    set fc [expr {1 / ($pi * sqrt($lg * $cg))}]

    # 1/(pi 50 ohm 30 GHz) is 212.2 fF
    list [expr {$fc >= 30e9}] [near [dict get $sizes targets cg_max_ff] 212.2066 1e-5]
} -result {1 ok}

test hand-gain {the gain at tt from the same table values} -body {
    # S21 = n gm Z0 / 2, less n R / (2 Z0) nepers of line loss, R = 2 pi 20 GHz Lg / 20
    set gm [expr {[dict get $sizes budgets tt gm_ms] * 1e-3}]
    set r [expr {2 * $pi * 20e9 * [dict get $sizes lines spiral l_ph] * 1e-12 / 20}]
    set hand [expr {20 * log10(4 * $gm * 50 / 2) - 8.685889638 * 4 * $r / 100}]
    near [dict get $sizes budgets tt gain_db] $hand 1e-6
} -result ok

test hand-power {the power at tt from the same table values} -body {
    # Four cells at W times the density of the tt table, 1.3 mA of bias, 2.0 V
    set m1 [dict get $sizes m1]
    set current [expr {[dict get $m1 w_um] * [dict get $m1 density_ua_per_um] * 1e-6}]
    near [dict get $sizes budgets tt power_mw] [expr {(4 * $current + 1.3e-3) * 2.0 * 1e3}] 1e-6
} -result ok

test gain-slow-hot {the gain at slow_hot meets the mid-band row with its margin} -body {
    near [dict get $sizes budgets slow_hot gain_db] 8.5 1e-3
} -result ok

test drain-match {Cd equals Cg, with a pad that is not negative} -body {
    list [near [dict get $sizes lines cd_ff] [dict get $sizes lines cg_ff] 1e-9] [expr {[dict get $sizes lines pad_ff] >= 0}]
} -result {ok 1}

test cascode-tau {the cascode gate settles under 1.5 ns} -body {
    set cascode [dict get $sizes cascode]
    list [expr {[dict get $cascode tau_ns] < 1.5}] \
        [near [dict get $cascode tau_ns] [expr {[dict get $cascode r_ohm] * [dict get $cascode bypass_pf] * 1e-3}] 1e-9]
} -result {1 ok}

test rd-width {RD is at least 10 um wide and under rppd's current density} -body {
    set feed [dict get $sizes feed]
    list [expr {[dict get $feed rd_width_um] >= 10}] \
        [expr {[dict get $feed rd_current_ma] / [dict get $feed rd_width_um] <= 1.2}]
} -result {1 1}

test spirals-q {every spiral has a metal Q of at least 20} -body {
    set found {}
    foreach spiral [list [dict get $sizes lines spiral] [dict get $sizes lines half_spiral] [dict get $sizes lm spiral]] {
        lappend found [expr {[dict get $spiral q_metal] >= 20}]
    }
    set found
} -result {1 1 1}

test spiral-hand {the line spiral's L from the inductor model} -body {
    set spiral [dict get $sizes lines spiral]
    near [dict get $spiral l_ph] [expr {[::ladder::inductor::inductance [dict get $spiral w_um] \
        [dict get $spiral s_um] [dict get $spiral d_um] [dict get $spiral nr_r]] * 1e12}] 1e-9
} -result ok

test sections-count {a design of n stages has n - 1 full sections} -body {
    llength [dict get $sizes sections]
} -result 3

foreach stages {3 8} {
    test stages-$stages "a design of $stages stages is sized" -body {
        set other [::ladder::size::size [dict replace $spec stages $stages] [file join $root tables]]
        list [llength [dict get $other sections]] [near [dict get $other budgets slow_hot gain_db] 8.5 1e-3]
    } -result [list [expr {$stages - 1}] ok]
}

test stages-2 {two stages cannot reach the mid-band row, and the step says why} -body {
    ::ladder::size::size [dict replace $spec stages 2] [file join $root tables]
} -returnCodes error -match glob -result {size: * cannot give * mS in *mos_ss_85C.csv}

test report-over {the report names the corner over the power row} -body {
    ::ladder::size::report $sizes
} -match glob -output {*OVER power at fast_cold is 44.1 mW, above the 40 mW row*}

test report-within {with a 50 mW row the report names no corner} -body {
    set copy $sizes
    dict set copy spec power_mw 50
    ::ladder::size::report $copy
} -match regexp -output {^(?:(?!OVER)[^\n]*\n)*$}

test tables-missing {a missing table stops the sizing} -body {
    ::ladder::size::size $spec [file join $root tests cases]
} -returnCodes error -match glob -result {tables: * is missing}

test spiral-impossible {an inductance that no spiral reaches with its Q fails} -body {
    ::ladder::size::spiral_for 20e-9 1
} -returnCodes error -match glob -result {size: no spiral of up to 1 turns gives 20000.0 pH*}

test write-read {the sizes file reads back as the same dictionary} -body {
    set path [file join [temporaryDirectory] sizes.tcl]
    ::ladder::size::write_sizes $path $sizes spec/dist_amp.spec
    package require ladder::check
    set back [::ladder::check::read_sizes $path]
    set found [expr {[dict keys $back] eq [dict keys $sizes]}]
    dict for {key value} $sizes {
        set found [expr {$found && [string equal [dict get $back $key] $value]}]
    }
    set found
} -cleanup {
    file delete [file join [temporaryDirectory] sizes.tcl]
} -result 1

finish
