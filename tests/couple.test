# Tests of the coupled pairs and the stability bounds

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::couple
package require ladder::check
package require ladder::netlist

set tables [file join $root tables]
set sizes_path [file join $root build size dist_amp.tcl]
set sizes [::ladder::check::read_sizes $sizes_path]
set bare [dict remove $sizes coupling]

# Spiral paths

test path-length {the centre line of a three-turn spiral is the model's trace length and its steps} -body {
    set path [::ladder::inductor::spiral_path 10 2.1 23.42 3 20.0]
    set length 0.0
    foreach segment [::ladder::inductor::path_segments $path 0 0] {
        lassign $segment x1 y1 x2 y2
        set length [expr {$length + hypot($x2 - $x1, $y2 - $y1)}]
    }

    # Two radial steps of 12.1 um, the underpass of 2 x 12.1 + 12.1 um and leads of 20 um
    set hand [expr {[dict get [::ladder::inductor::geometry 10 2.1 23.42 3] length] + 2 * 12.1 + 12.1 + 2 * 12.1 + 2 * 20.0}]
    near $length $hand 1e-9
} -result ok

test pair-probe {two one-turn octagons 80 um across at 3 um couple by about 0.047, in the opposite sense when facing unmirrored} -body {
    set path [::ladder::inductor::spiral_path 6 2.1 68 1]
    set first [::ladder::inductor::path_segments $path 0 0]
    set second [::ladder::inductor::path_segments $path 0 83 0 1]
    set k [expr {[::ladder::inductor::mutual $first $second] / [::ladder::inductor::inductance 6 2.1 68 1]}]
    near $k -0.047 0.1
} -result ok

# Mirroring also moves the underpass to the other lead, so the sizes differ a little
test pair-mirror {mirroring one spiral of a pair turns the sense of k} -body {
    set unmirrored [::ladder::couple::pair_k $sizes 10.0 0]
    set mirrored [::ladder::couple::pair_k $sizes 10.0 1]
    list [expr {$unmirrored < 0}] [near $mirrored [expr {-$unmirrored}] 1e-3]
} -result {1 ok}

test pair-gap {k falls as the gap widens} -body {
    expr {abs([::ladder::couple::pair_k $sizes 5.0 0]) > abs([::ladder::couple::pair_k $sizes 20.0 0])}
} -result 1

# Kept coupling factors

test kept-same {a kept factor is the one found again with nothing kept} -body {
    set ::ladder::couple::found_k [dict create]
    set first [::ladder::couple::pair_k $sizes 7.3 0]
    set kept [dict size $::ladder::couple::found_k]
    set again [::ladder::couple::pair_k $sizes 7.3 0]
    set ::ladder::couple::found_k [dict create]
    set fresh [::ladder::couple::pair_k $sizes 7.3 0]
    list $kept [dict size $::ladder::couple::found_k] [expr {$again eq $first}] [expr {$fresh eq $first}]
} -result {1 1 1 1}

test kept-apart {a pair 0.05 um further apart, mirrored, or of another spiral is not given the kept factor} -body {
    set ::ladder::couple::found_k [dict create]
    set first [::ladder::couple::pair_k $sizes 7.3 0]
    set wider [dict replace $sizes lines [dict replace [dict get $sizes lines] spiral \
        [dict replace [dict get $sizes lines spiral] w_um 12]]]
    set others [list [::ladder::couple::pair_k $sizes 7.35 0] [::ladder::couple::pair_k $sizes 7.3 1] \
        [::ladder::couple::pair_k $wider 7.3 0]]
    list [dict size $::ladder::couple::found_k] [lmap other $others {expr {$other != $first}}]
} -result {4 {1 1 1}}

# Spacing

foreach k {-0.02 0.012} {
    test spacing-$k "the spacing found for k $k gives the model's k within 10%" -body {
        set spacing [::ladder::couple::spacing_for $sizes $k]
        list [dict get $spacing mirror] [near [dict get $spacing k_model] $k 0.1]
    } -result [list [expr {$k > 0}] ok]
}

test spacing-unreachable {a floorplan where no spacing reaches the chosen k fails and says why} -body {
    ::ladder::couple::spacing_for $sizes -0.05
} -returnCodes error -match glob -result {size: no spacing reaches k -0.0500, the facing spirals give -0.03* at the least gap of 2.1 um}

test spacing-garbled {a coupling that is not a number fails} -body {
    ::ladder::couple::spacing_for $sizes half
} -returnCodes error -result {size: the coupling half is not a number}

# Placing the pairs apart

set limit $::ladder::couple::stray_limit
foreach {sense mirror} {-1 0 1 1} {
    test spacing-zero-$sense "a coupling of 0 in sense $sense places the pairs apart at the least gap where |k| is down to the stray limit" -body {
        set spacing [::ladder::couple::spacing_for $sizes 0.0 $sense]
        set gap [dict get $spacing gap_um]
        set closer [::ladder::couple::pair_k $sizes [expr {$gap - 0.05}] $mirror]
        puts [format "couple.test: apart at %g um with k %+.5f, %+.5f at 0.05 um less" $gap [dict get $spacing k_model] $closer]
        list [dict get $spacing mirror] [expr {abs([dict get $spacing k_model]) <= $limit}] [expr {abs($closer) > $limit}] \
            [expr {$sense * [dict get $spacing k_model] > 0}]
    } -result [list $mirror 1 1 1]
}

test spacing-zero-close {a stray limit above the least gap's |k| keeps the least gap} -setup {
    set ::ladder::couple::stray_limit 0.05
} -body {
    dict get [::ladder::couple::spacing_for $sizes 0.0] gap_um
} -cleanup {
    set ::ladder::couple::stray_limit $limit
} -result 2.1

test spacing-zero-unreachable {pairs that still couple above the stray limit at the widest gap fail and say why} -setup {
    set ::ladder::couple::stray_limit 1e-9
} -body {
    ::ladder::couple::spacing_for $sizes 0.0
} -cleanup {
    set ::ladder::couple::stray_limit $limit
} -returnCodes error -result {size: the pairs still couple by more than 0.0000 at a gap of 200 um, so they cannot be placed apart}

# Stability margin

puts "couple.test: finding the K 1.2 bound at each corner"
set bounds [dict create]
foreach corner {tt slow_hot fast_cold} {
    set line [::ladder::predict::line_values $bare [dict get $bare budgets $corner temperature]]
    dict set bounds $corner [::ladder::predict::bound $line [::ladder::predict::cell_values $bare $tables $corner] \
        [::ladder::predict::grid] -1 1.2]
}

# The corner of the tightest bound, the bound itself and the next one
# The bounds of tt and fast_cold lie within 1% of each other, so the case
# just past the tightest takes the middle between it and the next.
set order [lsort -real -decreasing -stride 2 -index 1 $bounds]
set tightest [lindex $order 0]
set tight [dict get $bounds $tightest]
set next [lindex $order 3]

test judge-inside {just inside the tightest K 1.2 bound, no corner is refused} -body {
    dict get [::ladder::couple::judge $bare $tables [expr {0.98 * $tight}] 0.0] refused
} -result {}

test judge-past {just past the tightest K 1.2 bound, that corner alone is refused} -body {
    set refused [dict get [::ladder::couple::judge $bare $tables [expr {($tight + $next) / 2}] 0.0] refused]
    list [llength $refused] [string match "K 1.1* at $tightest" [lindex $refused 0]]
} -result {1 1}

# Choice among candidates

# Make a candidate with its slow_hot S21, least bandwidth and refusals
proc candidate {k gain bandwidth {refused {}}} {
    set corners [dict create]
    foreach corner {tt slow_hot fast_cold} {
        dict set corners $corner [dict create k_least 1.5 k_least_ghz 25.0 s21_mid_db $gain bw_3db_ghz $bandwidth]
    }
    return [dict create k $k corners $corners refused $refused]
}

set negative [candidate -0.03 8.9 27.0]
set positive [candidate 0.01 8.6 31.0]
set refused [candidate -0.05 9.2 25.0 {{K 0.900 at 25.00 GHz at fast_cold}}]
set narrow [candidate -0.2 9.5 19.0]

test pick-forward {the greatest slow_hot S21 that holds K and the bandwidth is picked} -body {
    dict get [::ladder::couple::pick [list $negative $positive $refused $narrow] 20] k
} -result -0.03

test pick-backward {the same candidates in the other order give the same pick} -body {
    dict get [::ladder::couple::pick [list $narrow $refused $positive $negative] 20] k
} -result -0.03

test pick-tie {of equal gains the smaller |k| is picked in either order} -body {
    set small [candidate 0.01 8.9 30.0]
    list [dict get [::ladder::couple::pick [list $negative $small] 20] k] \
        [dict get [::ladder::couple::pick [list $small $negative] 20] k]
} -result {0.01 0.01}

test pick-none {no candidate that holds both fails with every reason} -body {
    ::ladder::couple::pick [list $refused $narrow] 20
} -returnCodes error -match glob -result {size: no coupling holds K of 1.2 and the bandwidth at every corner (k -0.0500: K 0.900 at 25.00 GHz at fast_cold; k -0.2000: bandwidth 19.00 GHz at tt, *}

test pick-garbled {a candidate without its corners fails} -body {
    ::ladder::couple::pick [list [dict create k 0.01 refused {}]] 20
} -returnCodes error -match glob -result {*corners*}

# Strays

test strays-two-stages {a two-stage floorplan holds the half-section pairs and the Lm strays, and never the coupled pairs} -body {
    set copy $bare
    dict set copy spec stages 2
    set found [::ladder::couple::strays $copy 2.1 0]
    set names {}
    foreach stray $found {
        lappend names [lrange $stray 0 1]
    }
    list [expr {{ldh1 lgh1} in $names}] [expr {{ld1 lg1} ni $names && {lg1 ld1} ni $names}] \
        [expr {[near [lindex [lsearch -inline -index 0 [lsearch -all -inline -index 1 $found lgh1] ldh1] 2] \
            [::ladder::couple::placed_half $copy 2.1 0] 1e-9] eq "ok"}]
} -result {1 1 1}

test strays-predicted {every stray above 0.005 of the chosen floorplan is in the prediction} -body {
    dict get $sizes coupling strays_left_out
} -result {}

test coupling-chosen {the sizes hold a coupling with K of at least 1.2 at every corner and the model's k within 10% of the wanted one} -body {
    set coupling [dict get $sizes coupling]
    set least {}
    dict for {corner figures} [dict get $coupling corners] {
        lappend least [expr {[dict get $figures k_least] >= 1.2}]
    }
    list $least [near [dict get $coupling k_model] [dict get $coupling k] 0.1]
} -result {{1 1 1} ok}

# Bounds against ngspice

# Least K of the ideal-line netlist in ngspice at tt
proc ngspice_k {k} {
    global sizes tables
    set folder [file join [temporaryDirectory] bound]
    file mkdir $folder
    set control {"sp lin 237 1e9 60e9" "set wr_singlescale" "set wr_vecnames" "wrdata s.txt S_1_1 S_2_1 S_1_2 S_2_2"}
    set file [open [file join $folder deck.sp] w]
    puts $file [::ladder::netlist::ideal $sizes $tables tt [dict create lm 1 k $k k_half 0.0 control $control]]
    close $file
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    exec sh -c "cd '$folder' && PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1"
    return [::ladder::sparam::k_min [::ladder::sparam::read_wrdata [file join $folder s.txt] {s11 s21 s12 s22}]]
}

# Test of ngspice that K falls below 1 at k
proc ngspice_falls {k} {
    expr {[ngspice_k $k] < 1}
}

set frequencies {}
for {set step 0} {$step <= 236} {incr step} {
    lappend frequencies [expr {1e9 + $step * 250e6}]
}
set tt_cell [::ladder::predict::cell_values $bare $tables tt]
set tt_line [::ladder::predict::line_values $bare [dict get $bare budgets tt temperature]]
foreach sense {1 -1} {
    puts "couple.test: finding the bound in sense $sense by ngspice"
    set simulated [::ladder::predict::search_bound ngspice_falls $sense]
    set predicted [::ladder::predict::bound $tt_line $tt_cell $frequencies $sense 1.0]
    puts [format "couple.test: bound %+.4f by ngspice, %+.4f by the prediction" $simulated $predicted]
    test bound-ngspice-$sense "the predicted bound in sense $sense lies within 20% of ngspice's at tt" -body {
        near $predicted $simulated 0.2
    } -result ok
}

file delete -force [file join [temporaryDirectory] bound]
finish
