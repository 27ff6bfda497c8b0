# Bias cell benches from the sizes

namespace eval ::ladder::biasbench {
    namespace export decks

    # Decks that the tool writes, each benches/NAME.sp
    variable benches {bias_dc bias_release}

    # Keys of the sizes that the decks are written from
    variable needed {spec m1 m2 feed cascode bias}

    # Header from the drain-line supply to VDL in ohm
    # The sizes hold no header, so the decks keep the 2.7 ohm that they were
    # run with, near the 2.717 ohm that the feed bench's 50 mV header drop
    # gives at four cells' design current.
    variable header_ohm 2.7


    # Probe rppd that gives the law its rppd ratio: width and length in um,
    # and its resistance at typical and 27 C in ohm
    variable probe_w_um 2
    variable probe_l_um 20
    variable probe_ohm 2619.5
}

# Check that the sizes hold every key the decks need
proc ::ladder::biasbench::check_sizes {sizes} {
    variable needed
    foreach key $needed {
        if {![dict exists $sizes $key]} {
            error "biasbench: the sizes hold no $key"
        }
    }
    foreach path {{spec stages} {m1 w_um} {m1 l_um} {m1 ng} {m2 w_um} {m2 l_um} {m2 ng} {feed rd_w_um} {feed rd_l_um}
            {cascode r_ohm} {cascode r_w_um} {cascode r_l_um} {cascode bypass_side_um} {bias ptat} {bias scale}
            {spec vdrain_v} {spec vdd_v} {feed rd_ohm} {budgets tt vgs_v} {driver buffer stages}
            {driver keeper vcas share} {driver keeper vcas lift_mv}} {
        if {![dict exists $sizes {*}$path]} {
            error "biasbench: the sizes hold no [join $path { }]"
        }
    }
    if {[dict exists $sizes feed choke]} {
        foreach key {w_um s_um d_um nr_r l_nh} {
            if {![dict exists $sizes feed choke $key]} {
                error "biasbench: the sizes hold no feed choke $key"
            }
        }
    }
    set stages [dict get $sizes spec stages]
    if {![string is integer -strict $stages] || $stages < 1} {
        error "biasbench: $stages stages is no count of cells"
    }
}

# Count of cascodes in words, for the decks' comments
proc ::ladder::biasbench::cascodes {count} {
    set words {zero one two three four five six seven eight nine ten eleven twelve}
    set number [expr {$count < [llength $words] ? [lindex $words $count] : $count}]
    return [expr {$count == 1 ? "$number cascode" : "$number cascodes"}]
}

# Size parameters of a transistor
proc ::ladder::biasbench::mos {size} {
    return [format "w=%gu l=%gu ng=%d" [dict get $size w_um] [dict get $size l_um] [dict get $size ng]]
}

# Lines of the law from the sizes: its comment and the let that sets it
proc ::ladder::biasbench::law_lines {sizes} {
    variable probe_ohm
    set ptat [dict get $sizes bias ptat]
    set scale_ma [expr {[dict get $sizes bias scale] * 1e3}]
    set rest [format %g [expr {1 - $ptat}]]
    return [list \
        [format "* Law: %.3f mA (%g T / 300.15 K + %s) / (R / R at typical and 27 C)" $scale_ma $ptat $rest] \
        "let ratio = (1 / (-i(vprobe))) / [format %g $probe_ohm]" \
        [format "let law = %.6g * (%g * (v(tk) + 273.15) / 300.15 + %s) / ratio" $scale_ma $ptat $rest]]
}

# Cards of the reverse end: RD and the choke, if the feed has one
# The DC bench reads each one's current through a source of 0 V from VDL,
# and prints a choke current of 0 for a feed of RD alone so that its
# figures stay the same.
proc ::ladder::biasbench::reverse_end {sizes read} {
    set feed [dict get $sizes feed]
    set rd [format "rppd w=%gu l=%gu" [dict get $feed rd_w_um] [dict get $feed rd_l_um]]
    if {$read} {
        set lines [list "vrd vdl rdv dc 0" "xrd line rdv 0 $rd"]
    } else {
        set lines [list "xrd line vdl 0 $rd"]
    }
    if {[dict exists $feed choke]} {
        set choke [dict get $feed choke]
        set spiral [format "inductor2 w=%gu s=%gu d=%gu nr_r=%d" [dict get $choke w_um] [dict get $choke s_um] \
            [dict get $choke d_um] [dict get $choke nr_r]]
        if {$read} {
            lappend lines "vch vdl chv dc 0" "xch line chv 0 $spiral"
        } else {
            lappend lines "xch line vdl 0 $spiral"
        }
    }
    return $lines
}

# Settled state of the DC bench at tt from the sizes, node to volts
# VCAS is taken as the divider's tap less the level-shift current through
# the divider, since P10 and P11 run at the same current density.
proc ::ladder::biasbench::settled {sizes} {
    package require ladder::biascell
    variable header_ohm
    set stages [dict get $sizes spec stages]
    set cells [expr {$stages * [dict get $sizes bias scale]}]
    set feed [dict get $sizes feed]
    set vdl [expr {[dict get $sizes spec vdrain_v] - $header_ohm * ($cells + $::ladder::size::bias_vdl_current)}]
    set line [expr {$vdl - $cells * [::ladder::size::feed_path_ohm $feed [dict get $feed rd_ohm]]}]
    set vcas [expr {$::ladder::biascell::divider_share * $line
        - $::ladder::biascell::shift_current * $::ladder::biascell::divider_parallel}]
    return [dict create vdl $vdl line $line vgb [dict get $sizes budgets tt vgs_v] vcas $vcas]
}

# State of the release bench while EN is low, node to volts
# The driver's logic sits at its rails from the sizing's supplies, VDL and
# the drain line are down, and the keepers hold VGB at M1's VGS at tt and
# VCAS at the divider's share of VDDL lifted by the diode's core current.
proc ::ladder::biasbench::asleep {sizes} {
    package require ladder::driver
    set vddl [dict get $sizes spec vdrain_v]
    set levels [dict create 0 0.0 VDD [dict get $sizes spec vdd_v] VDDL $vddl]
    set state [dict create]
    dict for {net level} [::ladder::driver::asleep $sizes] {
        set node [expr {$net eq "HOLD" ? "hold" : "xdrv.$net"}]
        dict set state $node [dict get $levels $level]
    }
    set keeper [dict get $sizes driver keeper vcas]
    dict set state vdl 0.0
    dict set state line 0.0
    dict set state vgb [dict get $sizes budgets tt vgs_v]
    dict set state vcas [expr {[dict get $keeper share] * $vddl + [dict get $keeper lift_mv] * 1e-3}]
    return $state
}

# Lines of the card that sets each node of a state as its starting guess
# From these few nodes ngspice finds both benches' operating points at tt
# and fast_cold without stepping gmin. Guesses for the reference's inner
# nodes as well sent more of the bias DC records' cases back to gmin
# stepping, and at 85 C the kit's npn13G2 returns NaN on the first
# iteration whatever the guess, so ngspice still steps gmin there.
proc ::ladder::biasbench::nodeset {state} {
    set parts {}
    dict for {node volts} $state {
        lappend parts [format "v(%s)=%.4g" $node $volts]
    }
    set lines {}
    for {set index 0} {$index < [llength $parts]} {incr index 5} {
        lappend lines [join [lrange $parts $index [expr {$index + 4}]] " "]
    }
    return [list ".nodeset [lindex $lines 0]" {*}[lmap line [lrange $lines 1 end] {string cat "+ " $line}]]
}

# Text of the DC bench
proc ::ladder::biasbench::dc_deck {sizes} {
    variable header_ohm
    variable probe_w_um
    variable probe_l_um
    variable probe_ohm
    set stages [dict get $sizes spec stages]
    set m1 [dict get $sizes m1]
    set choke [dict exists $sizes feed choke]
    if {$choke} {
        set feed [format "RD beside the %.1f nH choke" [dict get $sizes feed choke l_nh]]
        set reverse "RD and the choke, each read by a 0 V source"
    } else {
        set feed "RD alone"
        set reverse "RD, read by a 0 V source"
    }
    set lines [list \
        "Bias cell DC bench, written by bin/friar-ladder schematic -cell bias from the sizes (make netlist)" \
        [format "* The bias cell feeds %s of the sizing's %g um (%d fingers of" \
            [cascodes $stages] [dict get $m1 w_um] [dict get $m1 ng]] \
        [format "* %g um, Lm shorted) on a drain line fed through %s," \
            [expr {[dict get $m1 w_um] / [dict get $m1 ng]}] $feed] \
        [format "* as the feed bench chose, from the drain-line supply behind a %g ohm header." $header_ohm] \
        "* Cell 1's drain current is read; the law's current at this corner is worked" \
        [format "* out from the temperature and from a %g um by %g um rppd, which reads" $probe_w_um $probe_l_um] \
        [format "* %g ohm at typical and 27 C." $probe_ohm] \
        "" \
        "vsup sup 0 dc {vdrain}" \
        [format "rhead sup vdl %g" $header_ohm] \
        "vvdd vdd 0 dc {vdd}" \
        "vhold hold 0 dc 0" \
        "vbias vdl vdlb dc 0" \
        "vbvdd vdd vddb dc 0" \
        "xdut vddb vdlb hold vgb vcas line 0 bias" \
        "" \
        "* Reverse end of the drain line: $reverse" \
        {*}[reverse_end $sizes 1] \
        "" \
        [format "* %s at the drain line, each cascode gate through its rppd" [string totitle [cascodes $stages]]]]

    # Add one cascode a stage, cell 1 through the source that reads it
    set resistor [format "rppd w=%gu l=%gu" [dict get $sizes cascode r_w_um] [dict get $sizes cascode r_l_um]]
    for {set index 1} {$index <= $stages} {incr index} {
        if {$index == 1} {
            lappend lines "vcell line d1 dc 0" "xm2_1 d1 cg1 x1 0 sg13_lv_nmos [mos [dict get $sizes m2]]"
        } else {
            lappend lines "xm2_$index line cg$index x$index 0 sg13_lv_nmos [mos [dict get $sizes m2]]"
        }
        lappend lines "xm1_$index x$index vgb 0 0 sg13_lv_nmos [mos $m1]" "xrc$index vcas cg$index 0 $resistor"
    }

    lassign [law_lines $sizes] law_comment ratio law
    lappend lines "" \
        "* Temperature and rppd of this corner for the law; the probe takes no" \
        "* mismatch, since it measures the law and is no part of the design" \
        "btemp tk 0 v=temper" \
        "vprobe rp 0 dc 1" \
        [format "xprobe rp 0 0 rppd w=%gu l=%gu mm_ok=0" $probe_w_um $probe_l_um] \
        "" \
        "* Settled state at tt from the sizes, the operating point's starting guess" \
        {*}[nodeset [settled $sizes]] \
        "" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let icell = i(vcell) * 1e3" \
        $law_comment $ratio $law \
        "let err = 100 * (icell / law - 1)" \
        "let idl = i(vbias) * 1e3" \
        "let idd = i(vbvdd) * 1e3" \
        "let ird = i(vrd) * 1e3" \
        [expr {$choke ? "let ichoke = i(vch) * 1e3" : "let ichoke = 0"}] \
        "let cells_err = 100 * ((ird + ichoke) / ($stages * law) - 1)" \
        "let vr1 = v(xdut.e2) * 1e3" \
        "let vgbv = v(vgb)" \
        "let vcasv = v(vcas)" \
        "let vlinev = v(line)" \
        "let p3 = v(vdl) - v(xdut.dr)" \
        "let mr1 = v(xdut.xr)" \
        "let mr2 = v(xdut.dr) - v(xdut.xr)" \
        "let m1 = v(x1)" \
        "let m2 = v(line) - v(x1)" \
        "let m2gd = v(vcas) - v(line)" \
        {echo "icell_ma = $&icell"} \
        {echo "law_ma = $&law"} \
        {echo "cell_err_pct = $&err"} \
        {echo "idl_ma = $&idl"} \
        {echo "idd_ma = $&idd"} \
        {echo "ird_ma = $&ird"} \
        {echo "ichoke_ma = $&ichoke"} \
        {echo "cells_err_pct = $&cells_err"} \
        {echo "dvbe_mv = $&vr1"} \
        {echo "vgb_v = $&vgbv"} \
        {echo "vcas_v = $&vcasv"} \
        {echo "vline_v = $&vlinev"} \
        {echo "p3_vsd_v = $&p3"} \
        {echo "replica_m1_vds_v = $&mr1"} \
        {echo "replica_m2_vds_v = $&mr2"} \
        {echo "cell_m1_vds_v = $&m1"} \
        {echo "cell_m2_vds_v = $&m2"} \
        {echo "cell_m2_vgd_v = $&m2gd"} \
        ".endc" \
        ".end"
    return [join $lines "\n"]
}

# Text of the release bench
# The enable driver switches VDL and releases the bias, as in the amplifier,
# with VGB and VDL bypassed as the amplifier bypasses them.
proc ::ladder::biasbench::release_deck {sizes} {
    package require ladder::amp
    package require ladder::feed
    set stages [dict get $sizes spec stages]
    set m1 [dict get $sizes m1]
    set cascode [dict get $sizes cascode]
    set side [format %g [dict get $cascode bypass_side_um]]
    set gate [format "gate through %g ohm of rppd with a %s um cap_cmim," [dict get $cascode r_ohm] $side]
    if {[dict exists $sizes feed choke]} {
        set feed [list [format "RD beside the %.1f nH" [dict get $sizes feed choke l_nh]] "choke, each cascode $gate"]
        set reverse "RD and the choke"
    } else {
        set feed [list "RD alone, each cascode" $gate]
        set reverse "RD"
    }
    set vgb_side [::ladder::size::mim_side [expr {1 / (2 * acos(-1) * $::ladder::amp::low_edge \
        * $::ladder::amp::coupling_share * [dict get $sizes spec z0_ohm])}]]
    set vgb_pf [expr {[::ladder::size::mim_capacitance $vgb_side $vgb_side] * 1e12}]
    set count $::ladder::feed::bypass_count
    set vdl_side [format %g $::ladder::feed::bypass_side]
    set lines [list \
        "Bias cell release bench, written by bin/friar-ladder schematic -cell bias from the sizes (make netlist)" \
        "* The enable driver switches VDL and releases the bias cell. EN is low" \
        "* for 1 us and rises at 1000 ns, falls at 1100 ns and rises at 1150 ns," \
        "* falls at 1250 ns and rises at 1255 ns. VGB carries its bypass of" \
        [format "* %.1f pF (a %g um cap_cmim) and VDL %d cap_cmim of %s um. %s of the" \
            $vgb_pf $vgb_side $count $vdl_side [string totitle [cascodes $stages]]] \
        [format "* sizing's %g um stand on a drain line fed through %s" [dict get $m1 w_um] [lindex $feed 0]] \
        "* [lindex $feed 1]" \
        "* and VLINE reads the drain line. Each settling time runs from a rise of" \
        "* EN to the last time VGB or VCAS lies outside 1 % of the value that it" \
        "* holds 95 ns later, 0 if it never leaves it. The greatest voltages of" \
        "* cell 1's devices from 900 ns on are printed for the voltage check." \
        "" \
        "vsup sup 0 dc {vdrain}" \
        "vvdd vdd 0 dc {vdd}" \
        "ven en 0 pwl(0 0 1000n 0 1000.2n {vdd} 1100n {vdd} 1100.2n 0 1150n 0 1150.2n {vdd}" \
        "+ 1250n {vdd} 1250.2n 0 1255n 0 1255.2n {vdd})" \
        "xdrv en vdd sup vdl hold vgb vcas 0 enable_driver" \
        "xdut vdd vdl hold vgb vcas line 0 bias" \
        [format "xcb vgb 0 cap_cmim w=%gu l=%gu" $vgb_side $vgb_side]]
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "xcdl$index vdl 0 cap_cmim w=${vdl_side}u l=${vdl_side}u"
    }
    lappend lines "" \
        "* Reverse end of the drain line: $reverse" \
        {*}[reverse_end $sizes 0] \
        "" \
        [format "* %s at the drain line, each cascode gate through its rppd and bypass" \
            [string totitle [cascodes $stages]]]

    # Add one cascode a stage, each gate with its resistor and bypass
    set resistor [format "rppd w=%gu l=%gu" [dict get $cascode r_w_um] [dict get $cascode r_l_um]]
    for {set index 1} {$index <= $stages} {incr index} {
        lappend lines "xm2_$index line g$index x$index 0 sg13_lv_nmos [mos [dict get $sizes m2]]" \
            "xm1_$index x$index vgb 0 0 sg13_lv_nmos [mos $m1]" \
            "xr$index vcas g$index 0 $resistor" \
            "xc$index g$index 0 cap_cmim w=${side}u l=${side}u"
    }

    # Give the transient a step limit of 200 ps, because without one ngspice
    # holds the step to the 20 ps print step through the microsecond of sleep.
    # On the extracted cells at tt this ran eight times faster than 20 ps and
    # moved M2's greatest Vds by 4.5 mV and a settling time by 0.2 ns.
    # Shunt every node to ground through 1e15 ohm, because the extraction
    # leaves each rppd body as a node with only capacitors, and at fast_cold
    # no method found the operating point on it without the shunt.
    lappend lines "" \
        "* State with EN low from the sizes, the starting guess of the operating" \
        "* point that the release starts from" \
        {*}[nodeset [asleep $sizes]] \
        ".option rshunt=1e15" \
        "" \
        ".control" \
        "set num_threads=1" \
        "tran 20p 1350n 900n 200p" \
        "meas tran vcas_hold_max_v max v(vcas) from=900n to=1000n" \
        "meas tran vgb_hold_max_v max v(vgb) from=900n to=1000n" \
        "let m2vds = v(line) - v(x1)" \
        "let m2vgs = v(g1) - v(x1)" \
        "let m2vgd = v(line) - v(g1)" \
        "let m1vds = v(x1)" \
        "meas tran m2_vds_max_v max m2vds from=900n to=1350n" \
        "meas tran m2_vgs_max_v max m2vgs from=900n to=1350n" \
        "meas tran m2_vdg_max_v max m2vgd from=900n to=1350n" \
        "meas tran m1_vds_max_v max m1vds from=900n to=1350n" \
        "meas tran m1_vgs_max_v max v(vgb) from=900n to=1350n" \
        "let m1vdg = v(x1) - v(vgb)" \
        "meas tran m1_vdg_max_v max m1vdg from=900n to=1350n" \
        "meas tran m2_vdb_max_v max v(line) from=900n to=1350n" \
        "foreach edge 1000 1150 1255" \
        "  let t0 = \$edge * 1e-9" \
        "  let t1 = t0 + 95e-9" \
        "  meas tran vgb_end find v(vgb) at=\$&t1" \
        "  meas tran vcas_end find v(vcas) at=\$&t1" \
        "  let window = (time ge t0) * (time le t1)" \
        "  let gout = vecmax(time * window * (abs(v(vgb) - vgb_end) gt 0.01 * abs(vgb_end)))" \
        "  let cout = vecmax(time * window * (abs(v(vcas) - vcas_end) gt 0.01 * abs(vcas_end)))" \
        "  let gns = abs((gout gt t0) * (gout - t0)) * 1e9" \
        "  let cns = abs((cout gt t0) * (cout - t0)) * 1e9" \
        {  echo "vgb_settle_ns = $&gns"} \
        {  echo "vcas_settle_ns = $&cns"} \
        "end" \
        ".endc" \
        ".end"
    return [join $lines "\n"]
}

# Texts of both decks from the sizes, each under its path below the folder
# of views and without the closing newline
proc ::ladder::biasbench::decks {sizes} {
    check_sizes $sizes
    return [dict create benches/bias_dc.sp [dc_deck $sizes] benches/bias_release.sp [release_deck $sizes]]
}

package provide ladder::biasbench 0.1
