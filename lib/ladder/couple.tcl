# Coupled pairs and stray coupling

package require ladder::inductor
package require ladder::predict
package require ladder::sparam
package require ladder::wrdata

namespace eval ::ladder::couple {
    namespace export floorplan pair_k spacing_for strays judge pick choose

    # Gaps between facing spirals, from TopMetal2's least spacing up
    variable least_gap 2.1
    variable most_gap 200.0

    # Room for a gain cell between neighbouring columns
    variable cell_width 128.0

    # Least K at every corner, the share of the bound taken, and the fit of the drawn k
    variable k_limit 1.2
    variable margin 0.9
    variable fit 0.10

    # Stray pairs above this |k| go into the prediction
    variable stray_limit 0.005

    # Coupling factors already found, by both spirals' shapes and places
    variable found_k [dict create]
}

# Sizes of every kind of spiral, each {w s d nr}
proc ::ladder::couple::kinds {sizes} {
    set kinds [dict create]
    foreach {kind spiral} [list line [dict get $sizes lines spiral] half [dict get $sizes lines half_spiral] \
            lm [dict get $sizes lm spiral]] {
        dict set kinds $kind [list [dict get $spiral w_um] [dict get $spiral s_um] [dict get $spiral d_um] \
            [dict get $spiral nr_r]]
    }
    return $kinds
}

# Planned floorplan, each spiral {name kind x y mirror turn}
# The gate spirals form the lower row and the drain spirals the upper row,
# turned by 180 degrees so that their leads point away from the gap. Each
# gain cell and its Lm sit between two columns, midway between the rows.
proc ::ladder::couple::floorplan {sizes gap mirror} {
    variable cell_width
    set stages [dict get $sizes spec stages]
    set line [dict get $sizes lines spiral dout_um]
    set pitch [expr {max($line, [dict get $sizes lines half_spiral dout_um]) + $cell_width}]
    set row [expr {$line + $gap}]
    set plan [list [list lgh1 half 0.0 0.0 0 0] [list ldh1 half 0.0 $row $mirror 1]]
    for {set index 1} {$index < $stages} {incr index} {
        set x [expr {$index * $pitch}]
        lappend plan [list lg$index line $x 0.0 0 0] [list ld$index line $x $row $mirror 1]
    }
    set x [expr {$stages * $pitch}]
    lappend plan [list lgh2 half $x 0.0 0 0] [list ldh2 half $x $row $mirror 1]
    for {set index 1} {$index <= $stages} {incr index} {
        lappend plan [list lm$index lm [expr {($index - 0.5) * $pitch}] [expr {$row / 2}] 0 0]
    }
    return $plan
}

# Coupling factor of two placed spirals
# Each factor is kept by the shapes and places of both spirals, because the
# sizing chooses the coupling at the formula's currents and again at the
# bias law's over the same gaps and strays, and a factor depends on nothing else.
proc ::ladder::couple::placed_k {kinds first second} {
    variable found_k
    set key {}
    foreach spiral [list $first $second] {
        lassign $spiral name kind x y mirror turn
        lappend key [dict get $kinds $kind] $x $y $mirror $turn
    }
    if {[dict exists $found_k $key]} {
        return [dict get $found_k $key]
    }

    # Sum the mutual inductance of every pair of segments
    set found {}
    foreach spiral [list $first $second] {
        lassign $spiral name kind x y mirror turn
        set geometry [dict get $kinds $kind]
        lappend found [::ladder::inductor::path_segments [::ladder::inductor::spiral_path {*}$geometry] \
            $x $y $mirror $turn] [::ladder::inductor::inductance {*}$geometry]
    }
    lassign $found a la b lb
    set k [expr {[::ladder::inductor::mutual $a $b] / sqrt($la * $lb)}]
    dict set found_k $key $k
    return $k
}

# Coupling factor of one coupled pair at a gap, by the mutual-inductance model
proc ::ladder::couple::pair_k {sizes gap mirror} {
    set plan [floorplan $sizes $gap $mirror]
    set spirals [dict create]
    foreach spiral $plan {
        dict set spirals [lindex $spiral 0] $spiral
    }
    return [placed_k [kinds $sizes] [dict get $spirals lg1] [dict get $spirals ld1]]
}

# Gap and mirroring that give a pair the coupling k
# |k| falls as the gap widens, so the gap is found by halving. A k of 0
# places the pairs apart in the mirroring of sense.
proc ::ladder::couple::spacing_for {sizes k {sense -1}} {
    variable least_gap
    variable most_gap
    variable fit
    if {![::ladder::wrdata::is_number $k]} {
        error "size: the coupling $k is not a number"
    }
    if {$k == 0} {
        return [apart $sizes [expr {$sense > 0}]]
    }
    set mirror [expr {$k > 0}]
    set closest [pair_k $sizes $least_gap $mirror]
    if {$closest * $k <= 0} {
        error [format "size: facing spirals %s give k %+.4f, of the opposite sense to the chosen %+.4f" \
            [expr {$mirror ? "mirrored" : "unmirrored"}] $closest $k]
    }
    if {abs($closest) < (1 - $fit) * abs($k)} {
        error [format "size: no spacing reaches k %+.4f, the facing spirals give %+.4f at the least gap of %g um" \
            $k $closest $least_gap]
    }
    if {abs($closest) <= abs($k)} {
        return [dict create gap_um $least_gap mirror $mirror k_model $closest]
    }
    if {abs([pair_k $sizes $most_gap $mirror]) > abs($k)} {
        error [format "size: the pairs still couple by more than %+.4f at a gap of %g um" $k $most_gap]
    }
    set low $least_gap
    set high $most_gap
    for {set step 0} {$step < 30 && $high - $low > 0.05} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {abs([pair_k $sizes $middle $mirror]) > abs($k)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set gap [expr {floor($low * 20) / 20.0}]
    return [dict create gap_um $gap mirror $mirror k_model [pair_k $sizes $gap $mirror]]
}

# Least gap on a 0.05 um grid at which the facing pair's |k| is down to the stray limit
# The pair then keeps the small k that the model gives there, because no
# gap of the floorplan takes it to exactly 0.
proc ::ladder::couple::apart {sizes mirror} {
    variable least_gap
    variable most_gap
    variable stray_limit
    set closest [pair_k $sizes $least_gap $mirror]
    if {abs($closest) <= $stray_limit} {
        return [dict create gap_um $least_gap mirror $mirror k_model $closest]
    }
    if {abs([pair_k $sizes $most_gap $mirror]) > $stray_limit} {
        error [format "size: the pairs still couple by more than %.4f at a gap of %g um, so they cannot be placed apart" \
            $stray_limit $most_gap]
    }

    # Halve in steps of 0.05 um between a gap above the limit and one at it or below
    set low [expr {round($least_gap * 20)}]
    set high [expr {round($most_gap * 20)}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {abs([pair_k $sizes [expr {$middle / 20.0}] $mirror]) > $stray_limit} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set gap [expr {$high / 20.0}]
    return [dict create gap_um $gap mirror $mirror k_model [pair_k $sizes $gap $mirror]]
}

# Every pair of spirals other than the coupled pairs, with |k| above the stray limit
proc ::ladder::couple::strays {sizes gap mirror} {
    variable stray_limit
    set kinds [kinds $sizes]
    set plan [floorplan $sizes $gap $mirror]
    set found {}
    foreach first $plan {
        foreach second $plan {
            set a [lindex $first 0]
            set b [lindex $second 0]
            if {[string compare $a $b] >= 0} {
                continue
            }
            if {[regexp {^l[gd](\d+)$} $a -> one] && [regexp {^l[gd](\d+)$} $b -> two] && $one == $two} {
                continue
            }
            set k [placed_k $kinds $first $second]
            if {abs($k) > $stray_limit} {
                lappend found [list $a $b $k]
            }
        }
    }
    return $found
}

# Least K and the S21 figures of one coupling at every corner
proc ::ladder::couple::judge {sizes folder k k_half} {
    variable k_limit
    set frequencies [::ladder::predict::grid]
    set corners [dict create]
    set refused {}
    foreach corner [dict keys [dict get $sizes budgets]] {
        set line [::ladder::predict::line_values $sizes [dict get $sizes budgets $corner temperature]]
        dict set line k $k
        dict set line k_half $k_half
        set cell [::ladder::predict::cell_values $sizes $folder $corner]
        set curves [::ladder::predict::sweep $line $cell $frequencies]
        lassign [::ladder::sparam::k_min_at $curves] least where
        set figures [::ladder::sparam::figures $curves]
        dict set corners $corner [dict create k_least $least k_least_ghz [expr {$where / 1e9}] \
            s21_mid_db [dict get $figures s21_mid_db] bw_3db_ghz [dict get $figures bw_3db_ghz]]
        if {$least < $k_limit} {
            lappend refused [format "K %.3f at %.2f GHz at %s" $least [expr {$where / 1e9}] $corner]
        }
    }
    return [dict create k $k k_half $k_half corners $corners refused $refused]
}

# Candidate that the rows favour
# A candidate must hold K at every corner and the bandwidth row at every
# corner. Of those, the greatest mid-band S21 at slow_hot wins, because the
# gain row binds there, and the smaller |k| wins a tie.
proc ::ladder::couple::pick {candidates bandwidth} {
    set best ""
    set reasons {}
    foreach candidate $candidates {
        set k [dict get $candidate k]
        if {[llength [dict get $candidate refused]] > 0} {
            lappend reasons [format "k %+.4f: %s" $k [join [dict get $candidate refused] ", "]]
            continue
        }
        set narrow {}
        dict for {corner figures} [dict get $candidate corners] {
            if {[dict get $figures bw_3db_ghz] < $bandwidth} {
                lappend narrow [format "%.2f GHz at %s" [dict get $figures bw_3db_ghz] $corner]
            }
        }
        if {$narrow ne ""} {
            lappend reasons [format "k %+.4f: bandwidth %s" $k [join $narrow ", "]]
            continue
        }
        set gain [dict get $candidate corners slow_hot s21_mid_db]
        if {$best eq ""} {
            set best $candidate
            continue
        }
        set held [dict get $best corners slow_hot s21_mid_db]
        if {$gain > $held || ($gain == $held && abs($k) < abs([dict get $best k]))} {
            set best $candidate
        }
    }
    if {$best eq ""} {
        error "size: no coupling holds K of 1.2 and the bandwidth at every corner ([join $reasons {; }])"
    }
    return $best
}

# Sense, size and spacing of the coupled pairs, with the strays of the floorplan
proc ::ladder::couple::choose {sizes folder {senses {-1 1}}} {
    variable k_limit
    variable margin
    variable least_gap
    set frequencies [::ladder::predict::grid]
    set candidates {}
    foreach sense $senses {
        puts "size: coupling in the [expr {$sense > 0 ? "positive" : "negative"}] sense"

        # Take a share of the least bound over the corners
        set edge ""
        dict for {corner budget} [dict get $sizes budgets] {
            set line [::ladder::predict::line_values $sizes [dict get $budget temperature]]
            dict set line k_half 0.0
            set cell [::ladder::predict::cell_values $sizes $folder $corner]
            set bound [::ladder::predict::bound $line $cell $frequencies $sense $k_limit]
            if {$bound ne "" && ($edge eq "" || abs($bound) < abs($edge))} {
                set edge $bound
            }
        }
        if {$edge eq ""} {
            set edge [expr {$sense * 0.99}]
        }
        set wanted [expr {$margin * $edge}]

        # Draw what the facing spirals reach, up to the wanted k
        set reach [pair_k $sizes $least_gap [expr {$sense > 0}]]
        if {abs($reach) < abs($wanted)} {
            set wanted $reach
        }
        set spacing [spacing_for $sizes $wanted $sense]
        set half [placed_half $sizes [dict get $spacing gap_um] [dict get $spacing mirror]]
        set candidate [judge $sizes $folder [dict get $spacing k_model] $half]
        lappend candidates [dict merge $candidate $spacing [dict create sense $sense bound $edge wanted $wanted]]
    }
    set best [pick $candidates [dict get $sizes spec bandwidth_ghz]]

    # Find the strays of the chosen floorplan
    puts "size: stray coupling of the floorplan"
    set found [strays $sizes [dict get $best gap_um] [dict get $best mirror]]
    set left {}
    foreach stray $found {
        if {![regexp {^l[gd]h\d$} [lindex $stray 0]] || ![regexp {^l[gd]h\d$} [lindex $stray 1]]} {
            lappend left $stray
        }
    }
    return [dict merge $best [dict create strays $found strays_left_out $left]]
}

# Coupling of the facing half sections
proc ::ladder::couple::placed_half {sizes gap mirror} {
    set spirals [dict create]
    foreach spiral [floorplan $sizes $gap $mirror] {
        dict set spirals [lindex $spiral 0] $spiral
    }
    return [placed_k [kinds $sizes] [dict get $spirals lgh1] [dict get $spirals ldh1]]
}

package provide ladder::couple 0.1
