# Drain feed: the reverse end of the drain line and its bench

package require ladder::netlist
package require ladder::sparam
package require ladder::wrdata
package require ladder::bias
package require ladder::size
package require ladder::inductor
package require ladder::check

namespace eval ::ladder::feed {
    namespace export contacts rd_size cards window measure choose

    # VDL bypass: this many cap_cmim squares of this side in um, at least the
    # 40 pF of the plan
    variable bypass_side 70.0
    variable bypass_count 6

    # Least margin of Vds over Vdsat for both devices of every cell in V
    variable saturation 0.1

    # Cascode sweep of the window in V: from, to and step
    variable sweep {0.8 2.6 0.005}

    # The specification's s22_max row from 1 GHz to 20 GHz, and S22 in hand
    # under it, in dB
    variable s22_row -10.0
    variable s22_margin 2.0

    # Largest difference between the loss the bench measures and the one the
    # sizing takes, in dB
    variable loss_tolerance 0.05

    # One row of square contacts across an rppd end: Cont 0.16 um wide at
    # 0.18 um spacing, 0.07 um inside GatPoly
    variable contact_size 0.16
    variable contact_space 0.18
    variable contact_inside 0.07

    # Project folder, for the inductor model
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Contacts in one row across an rppd end of width w um
proc ::ladder::feed::contacts {width} {
    variable contact_size
    variable contact_space
    variable contact_inside
    if {![string is double -strict $width] || !($width >= 2 * $contact_inside + $contact_size - 1e-9)} {
        error "feed: an rppd $width um wide holds no contact"
    }
    return [expr {int(floor(($width - 2 * $contact_inside - $contact_size) / ($contact_size + $contact_space) + 1e-9)) + 1}]
}

# Width, length and contacts of an rppd of ohms at 27 C and typical sheet
# that carries current A within the check step's limits per um and per
# contact, and at least least_width um wide
proc ::ladder::feed::rd_size {current ohms {least_width 10.0}} {
    set rppd_density $::ladder::check::rppd_density
    set contact_current $::ladder::check::contact_current
    variable contact_size
    variable contact_space
    variable contact_inside
    if {!($current >= 0) || !($ohms > 0)} {
        error "feed: an rppd of $ohms ohm carrying $current A cannot be sized"
    }
    set width [expr {max($least_width, ceil($current / $rppd_density * 10 - 1e-9) / 10.0)}]
    set needed [expr {int(ceil($current / $contact_current - 1e-9))}]
    if {[contacts $width] < $needed} {
        set pitch [expr {$contact_size + $contact_space}]
        set width [expr {ceil((2 * $contact_inside + $contact_size + ($needed - 1) * $pitch) * 10 - 1e-9) / 10.0}]
    }
    set length [::ladder::size::rppd_length $ohms $width]
    return [dict create w_um $width l_um $length contacts [contacts $width]]
}

# Sections of the kit's resistor and capacitor corners at a sizing corner
proc ::ladder::feed::libs {corner} {
    set rppd [dict get $::ladder::size::corners $corner rppd]
    return [list ".lib cornerRES.lib res_$rppd" ".lib cornerCAP.lib cap_$rppd"]
}

# Cards of the reverse end: the supply behind the header, the bypass, RD and
# the choke, each with a zero-volt source to read its current
# The header is a resistor that drops the sizing's header drop at tt's
# current, standing in for the sg13_hv_pmos header that is not drawn yet.
proc ::ladder::feed::cards {sizes corner name rd} {
    variable bypass_side
    variable bypass_count
    set feeds $::ladder::size::feeds
    if {![dict exists $feeds $name]} {
        error "feed: no feed $name, only [join [dict keys $feeds] {, }]"
    }
    set supply [dict get [::ladder::bias::named $sizes] $corner supply]
    set total [expr {[dict get $sizes spec stages] * [dict get $sizes m1 current_ma] * 1e-3}]
    set header [expr {$::ladder::size::header_drop / $total}]
    set out [list "vsup vsup 0 dc $supply" [format "rhead vsup vdl %.4g" $header]]
    for {set index 1} {$index <= $bypass_count} {incr index} {
        lappend out [format "xcb$index vdl 0 cap_cmim w=%gu l=%gu" $bypass_side $bypass_side]
    }
    lappend out "vrd din rdin dc 0" \
        [format "xrd rdin vdl 0 rppd w=%gu l=%gu" [dict get $rd w_um] [dict get $rd l_um]]
    set choke [dict get $feeds $name]
    if {$choke ne ""} {
        lappend out ".include inductor2.spice" "vch din chin dc 0" \
            [format "xch chin vdl 0 inductor2 w=%gu s=%gu d=%gu nr_r=%d" \
                [dict get $choke w] [dict get $choke s] [dict get $choke d] [dict get $choke nr_r]]
    }
    return $out
}

# Control lines that set the gate bias so that the cells' mean current is
# the target, by Newton steps on M1's gm of the first cell
proc ::ladder::feed::servo {guess target stages} {
    set terms {}
    for {set index 1} {$index <= $stages} {incr index} {
        lappend terms "i(vs$index)"
    }
    set sum [join $terms +]
    return [list "let vg = $guess" "let target = $target" "let round = 0" \
        "while round < 8" "alter vgb dc = vg" "op" "let icell = ($sum) / $stages" \
        "let gm1 = @n.xm1_1.nsg13_lv_nmos\[gm\]" "let vg = vg + (target - icell) / gm1" \
        "let round = round + 1" "end" "alter vgb dc = vg" "op" \
        "echo \"figure vgb \$&vg\"" "let icell = ($sum) / $stages" "echo \"figure icell \$&icell\""]
}

# Real columns that ngspice wrote with wrdata, the first the scale
proc ::ladder::feed::read_columns {path} {
    if {![file isfile $path]} {
        error "feed: $path was not written"
    }
    set file [open $path]
    set lines [split [string trim [read $file]] "\n"]
    close $file
    set names [lindex $lines 0]
    if {[llength $lines] < 2 || [llength $names] < 2} {
        error "feed: $path holds no columns"
    }
    set columns [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "feed: $path:$number: [llength $line] values under [llength $names] names"
        }
        foreach name $names value $line {
            if {![::ladder::wrdata::is_number $value]} {
                error "feed: $path:$number: $value is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Value of a column at a point of the sweep
proc ::ladder::feed::at {columns name index} {
    if {![dict exists $columns $name]} {
        error "feed: the sweep has no column $name"
    }
    return [lindex [dict get $columns $name] $index]
}

# Margins of every device at one point of the sweep, as {name margin} pairs
# for saturation and {name use} for the oxide rating
proc ::ladder::feed::device_margins {columns index stages} {
    set oxide [dict get $::ladder::check::ratings sg13_lv_nmos oxide]
    set cas [at $columns v(cas) $index]
    set found {}
    for {set cell 1} {$cell <= $stages} {incr cell} {
        set x [at $columns v(x$cell) $index]
        set y [at $columns v(y$cell) $index]
        set d [at $columns v(d$cell) $index]
        set g [at $columns v(g$cell) $index]
        set m1 [expr {$x - [at $columns m1dss$cell $index]}]
        set m2 [expr {$d - $y - [at $columns m2dss$cell $index]}]
        set volts [list $x $g [expr {$g - $x}] [expr {$d - $y}] [expr {$cas - $y}] [expr {$cas - $d}]]
        set use 0.0
        foreach volt $volts {
            set use [expr {max($use, abs($volt) / $oxide)}]
        }
        lappend found [list $cell $m1 $m2 $use]
    }
    return $found
}

# Window of cascode bias from a sweep: every device at least the saturation
# margin into saturation and within its oxide rating
# Returns low, high (empty when no point passes), the cascode of the best
# least margin, and that margin.
proc ::ladder::feed::window {columns stages} {
    variable saturation
    set sweep [dict get $columns v(cas)]
    set runs {}
    set start ""
    set best ""
    set index 0
    foreach cas $sweep {
        set least Inf
        set fits 1
        foreach margins [device_margins $columns $index $stages] {
            lassign $margins cell m1 m2 use
            set least [expr {min($least, $m1, $m2)}]
            if {$use > 1} {
                set fits 0
            }
        }
        if {$fits && ($best eq "" || $least > [lindex $best 1])} {
            set best [list $cas $least]
        }
        set inside [expr {$fits && $least >= $saturation}]
        if {$inside && $start eq ""} {
            set start $index
        }
        if {!$inside && $start ne ""} {
            lappend runs [list $start [expr {$index - 1}]]
            set start ""
        }
        incr index
    }
    if {$start ne ""} {
        lappend runs [list $start [expr {$index - 1}]]
    }
    if {$best eq ""} {
        error "feed: no cascode bias on the sweep keeps every device within its oxide rating"
    }

    # Keep the widest run
    set low ""
    set high ""
    foreach run $runs {
        lassign $run from to
        if {$low eq "" || [lindex $sweep $to] - [lindex $sweep $from] > $high - $low} {
            set low [lindex $sweep $from]
            set high [lindex $sweep $to]
        }
    }
    return [list $low $high {*}$best]
}

# Run a deck in its own folder beside the kit's .spiceinit and the model
proc ::ladder::feed::run_deck {folder text} {
    file delete -force $folder
    file mkdir $folder
    set file [open [file join $folder deck.sp] w]
    puts $file $text
    close $file
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    file copy [file join $::ladder::feed::root models inductor2.spice] $folder
    if {[catch {exec sh -c "cd '$folder' && PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1"}]} {
        error "feed: ngspice failed, see [file join $folder run.log]"
    }
    set file [open [file join $folder run.log]]
    set log [read $file]
    close $file
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^figure (\S+) (\S+)$} $log] {
        if {![::ladder::wrdata::is_number $value]} {
            error "feed: [file join $folder run.log] gives $name as $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# Share of the cells' DC current that flows through RD beside the feed's choke at a temperature in C
proc ::ladder::feed::rd_share {name rd_ohm {temperature 27}} {
    set choke [dict get $::ladder::size::feeds $name]
    if {$choke eq ""} {
        return 1.0
    }
    set metal [::ladder::inductor::dc_resistance [dict get $choke w] [dict get $choke s] [dict get $choke d] \
        [dict get $choke nr_r] $temperature]
    return [expr {$metal / ($metal + $rd_ohm)}]
}

# Greatest DC current through RD of any pairing under the bias law in A
# RD takes each pairing's rppd against its typical value, and the choke's
# metal its typical sheet resistance at the pairing's temperature.
proc ::ladder::feed::rd_current {sizes name} {
    set stages [dict get $sizes spec stages]
    set z0 [dict get $sizes spec z0_ohm]
    set greatest 0.0
    foreach pairing [::ladder::bias::pairings $sizes] {
        set ratio [dict get $::ladder::size::rppd_ratio [dict get $pairing corner] [dict get $pairing temperature]]
        set current [expr {$stages * [::ladder::bias::law [dict get $sizes bias ptat] [dict get $sizes bias scale] $pairing] \
            * [rd_share $name [expr {$z0 * $ratio}] [dict get $pairing temperature]]}]
        set greatest [expr {max($greatest, $current)}]
    }
    return $greatest
}

# Deck of the ideal-line amplifier with a feed, the cells servoed to the
# target current at the cascode bias vcas, and these control lines after
proc ::ladder::feed::deck {sizes tables corner name rd vcas control} {
    set stages [dict get $sizes spec stages]
    set pairing [dict get [::ladder::bias::named $sizes] $corner]
    set target [::ladder::bias::law [dict get $sizes bias ptat] [dict get $sizes bias scale] $pairing]
    if {$name eq "ideal"} {
        # A current source carries every cell's current, so the drain line
        # sits at the supply and RD carries none
        set cards [list "vdl vdl 0 dc [dict get $pairing supply]" "vrd din rdin dc 0" \
            "rd rdin vdl [dict get $sizes spec z0_ohm]" [format "ifeed vdl din dc %.6g" [expr {$stages * $target}]]]
    } else {
        set cards [cards $sizes $corner $name $rd]
    }
    set lines [concat [servo [dict get $sizes budgets $corner vgs_v] $target $stages] $control]
    set options [dict create lm 1 k [dict get $sizes coupling k_model] loss model feed $cards vcas $vcas sense 1 \
        libs [libs $corner] control $lines]
    return [::ladder::netlist::ideal $sizes $tables $corner $options]
}

# Nodes whose DC voltages the bench reads, cell by cell
proc ::ladder::feed::nodes {stages} {
    set found {cas din vdl}
    for {set cell 1} {$cell <= $stages} {incr cell} {
        lappend found x$cell y$cell d$cell g$cell
    }
    return $found
}

# Control lines that read the saturation voltage of every device
proc ::ladder::feed::saturation_vectors {stages} {
    set out {}
    for {set cell 1} {$cell <= $stages} {incr cell} {
        lappend out "let m1dss$cell = @n.xm1_$cell.nsg13_lv_nmos\[vdss\]" "let m2dss$cell = @n.xm2_$cell.nsg13_lv_nmos\[vdss\]"
    }
    return $out
}

# Figures of one feed at one corner
# The first run servoes the cells at a cascode bias of 1.3 V and sweeps the
# cascode for the window; the second servoes them again at the window's
# middle (or, with no window, at the best least margin), and reads the
# operating point and the S parameters from 1 GHz to 20 GHz.
proc ::ladder::feed::measure {sizes tables corner name rd folder} {
    variable sweep
    set stages [dict get $sizes spec stages]

    # Sweep the cascode
    set save {}
    for {set cell 1} {$cell <= $stages} {incr cell} {
        lappend save "@n.xm1_$cell.nsg13_lv_nmos\[vdss\]" "@n.xm2_$cell.nsg13_lv_nmos\[vdss\]"
    }
    set names {}
    foreach node [nodes $stages] {
        lappend names "v($node)"
    }
    set control [list "save [join $names] [join $save]" "dc vcas [join $sweep]" {*}[saturation_vectors $stages] \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata sweep.txt [join $names] [join [lmap cell [cells $stages] {string cat m1dss$cell " " m2dss$cell}]]"]
    run_deck [file join $folder sweep] [deck $sizes $tables $corner $name $rd 1.3 $control]
    lassign [window [read_columns [file join $folder sweep sweep.txt]] $stages] low high best least
    set vcas [expr {$low eq "" ? $best : round(($low + $high) / 2 * 1000) / 1000.0}]

    # Read the operating point and the S parameters at that bias
    set control [list {*}[saturation_vectors $stages]]
    foreach node [nodes $stages] {
        lappend control "let node_$node = v($node)" "echo \"figure v_$node \$&node_$node\""
    }
    for {set cell 1} {$cell <= $stages} {incr cell} {
        lappend control "echo \"figure m1dss$cell \$&m1dss$cell\"" "echo \"figure m2dss$cell \$&m2dss$cell\"" \
            "let cell_i = i(vs$cell)" "echo \"figure i_cell$cell \$&cell_i\""
    }
    lappend control "let rd_i = i(vrd)" "echo \"figure i_rd \$&rd_i\"" \
        "sp lin 80 0.25e9 20e9" "set wr_singlescale" "set wr_vecnames" "wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2"
    set folder [file join $folder point]
    set figures [run_deck $folder [deck $sizes $tables $corner $name $rd $vcas $control]]
    set curves [::ladder::sparam::read_wrdata [file join $folder sp.txt] {s11 s21 s12 s22}]

    # Gather the figures
    set out [dict create feed $name corner $corner vcas $vcas vcas_low $low vcas_high $high \
        vgb [dict get $figures vgb] line_v [dict get $figures v_din] \
        rd_ma [expr {-1e3 * [dict get $figures i_rd]}] \
        rd_ohm [expr {([dict get $figures v_vdl] - [dict get $figures v_din]) / -[dict get $figures i_rd]}] \
        s21_mid_db [::ladder::sparam::s21_mid $curves] s22_max_db [::ladder::sparam::s22_max $curves] \
        s22_250mhz_db [::ladder::sparam::db [lindex [dict get $curves s22] 0]]]
    set least Inf
    set records {}
    for {set cell 1} {$cell <= $stages} {incr cell} {
        foreach key {x y d g} {
            set $key [dict get $figures v_$key$cell]
        }
        set cas [dict get $figures v_cas]
        set m1 [expr {$x - [dict get $figures m1dss$cell]}]
        set m2 [expr {$d - $y - [dict get $figures m2dss$cell]}]
        dict set out cell$cell [dict create current_ma [expr {1e3 * [dict get $figures i_cell$cell]}] m1_v $m1 m2_v $m2]
        set least [expr {min($least, $m1, $m2)}]
        lappend records [format "mos xm1_%d sg13_lv_nmos vgs=%.4f vgd=%.4f vds=%.4f vdb=%.4f vsb=0" $cell $g [expr {$g - $x}] $x $x] \
            [format "mos xm2_%d sg13_lv_nmos vgs=%.4f vgd=%.4f vds=%.4f vdb=%.4f vsb=%.4f" $cell \
                [expr {$cas - $y}] [expr {$cas - $d}] [expr {$d - $y}] $d $y]
    }
    if {$name ne "ideal"} {
        lappend records [format "res xrd rppd w=%g i=%.6g contacts=%d" [dict get $rd w_um] [expr {abs([dict get $figures i_rd])}] \
            [dict get $rd contacts]]
    }
    dict set out least_v $least
    dict set out records $records
    return $out
}

# Cell numbers 1 to stages
proc ::ladder::feed::cells {stages} {
    set found {}
    for {set cell 1} {$cell <= $stages} {incr cell} {
        lappend found $cell
    }
    return $found
}

# The feed with the greatest mid-band S21 at the corner that sets the gain,
# among those whose S22 stays under the row with its margin at every corner
# results is a list of measure's dictionaries.
proc ::ladder::feed::choose {results s22_row gain_corner} {
    variable s22_margin
    set chosen ""
    set names {}
    foreach result $results {
        if {[dict get $result feed] ni $names && [dict get $result feed] ne "ideal"} {
            lappend names [dict get $result feed]
        }
    }
    foreach name $names {
        set fits 1
        set gain ""
        foreach result $results {
            if {[dict get $result feed] ne $name} {
                continue
            }
            if {[dict get $result s22_max_db] > $s22_row - $s22_margin} {
                set fits 0
            }
            if {[dict get $result corner] eq $gain_corner} {
                set gain [dict get $result s21_mid_db]
            }
        }
        if {$gain eq ""} {
            error "feed: $name was not run at $gain_corner"
        }
        if {$fits && ($chosen eq "" || $gain > [lindex $chosen 1])} {
            set chosen [list $name $gain]
        }
    }
    if {$chosen eq ""} {
        error "feed: no feed keeps S22 under [expr {$s22_row - $s22_margin}] dB at every corner"
    }
    return [lindex $chosen 0]
}

# Failures of the sizing's feed and loss against the bench's, as text
proc ::ladder::feed::disagreements {chosen lost name loss} {
    variable loss_tolerance
    set found {}
    if {$chosen ne $name} {
        lappend found "the bench chose $chosen, the sizing takes $name"
    }
    if {!(abs($lost - $loss) <= $loss_tolerance)} {
        lappend found [format "%s loses %.3f dB at slow_hot, the sizing takes %.3f dB" $chosen $lost $loss]
    }
    return $found
}

package provide ladder::feed 0.1
