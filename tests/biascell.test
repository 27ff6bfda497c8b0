# Tests of the bias cell's sizes, netlist, schematic, benches and DC bench

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::biascell
package require ladder::biasbench
package require ladder::bench
package require ladder::check

set sizes [::ladder::check::read_sizes [file join $root build size dist_amp.tcl]]
set design [::ladder::biascell::design $sizes]

# Sizes by hand

test design-ratio {the replica of 2 fingers of 18 copies the cell at 1/9 of its current} -body {
    list [dict get $design ratio] [dict get $design replica_w_um] \
        [near [dict get $design reference_ma] [expr {[dict get $sizes bias scale] * 1e3 / 9}] 1e-12]
} -result {9 11.0 ok}

test design-r1-hand {R1 is VT ln 8 over 100 uA at 300.15 K: 25.865 mV x 2.0794 / 100 uA = 537.8 ohm} -body {
    list [format %.1f [dict get $design r1_ohm]] [dict get $design r1_l_um]
} -result {537.8 3.87}

test design-mirror {P3 takes the trimmed ratio of the reference to the core current in fingers of P1's} -body {
    # 0.958 x (scale / 9) / 100 uA x 10 fingers, rounded to a whole finger
    set hand [expr {round(0.958 * [dict get $sizes bias scale] / 9 / 100e-6 * 10)}]
    list [expr {[dict get $design mirror_fingers] == $hand}] [expr {$hand > 30 && $hand < 60}]
} -result {1 1}

test design-units {the pair is 12 npn13G2 units against 96, each Nx = 1, and the replica four one-finger devices} -body {
    set found [dict create]
    foreach device [::ladder::biascell::devices $design] {
        lassign $device name symbol pins parameters
        if {[regexp {^(Q1|Q2)_\d+$} $name -> group]} {
            dict incr found [list $group [dict get $pins C] [dict get $pins E] Nx [dict get $parameters Nx]]
        } elseif {[regexp {^(MR1|MR2)_\d+$} $name -> group]} {
            dict incr found [list $group [dict get $pins D] ng [dict get $parameters ng] w [dict get $parameters w]]
        }
    }
    set found
} -result {{Q1 b VSS Nx 1} 12 {Q2 c1 e2 Nx 1} 96 {MR1 xr ng 1 w 5.5u} 2 {MR2 dr ng 1 w 5.5u} 2}

test design-odd-fingers {M1 fingers that are no multiple of the replica's fail} -body {
    set copy $sizes
    ::ladder::biascell::design [dict set copy m1 ng 17]
} -returnCodes error -result {biascell: 17 fingers of M1 are no whole multiple of the replica's 2}

test design-missing {sizes without a bias law fail} -body {
    ::ladder::biascell::design [dict remove $sizes bias]
} -returnCodes error -result {biascell: the sizes hold no bias}

test rppd-edge {an rppd of 0.5 um length is made, just under it is refused} -body {
    # (R W - 70 ohm um) / 260 ohm: 200 ohm at 1 um is 0.5 um, 199.9 ohm is under it
    list [::ladder::size::rppd_length 200.0 1.0] [catch {::ladder::size::rppd_length 199.9 1.0} message] $message
} -result {0.5 1 {size: an rppd 1.0 um wide cannot make 199.9 ohm}}

test step-unknown-cell {the schematic step refuses a cell that it cannot write} -body {
    list [catch {exec tclsh [file join $root bin friar-ladder] schematic -cell nokit -out [temporaryDirectory]} message] $message
} -result {1 {schematic: no cell nokit, only bias, gain_cell, enable_driver, dist_amp}}

test bench-unknown-corner {a bench run at a corner the limits do not name fails} -body {
    ::ladder::bench::run $root bias_dc.sp nokit [file join [temporaryDirectory] nokit]
} -returnCodes error -result {bench: no corner or crossing nokit, only tt, slow_hot, fast_cold, slow_cold, fast_hot_low, ss_bcs, ff_wcs, slow_cold_high, slow_hot_high}

# Corners of the locked limits, each {process res cap hbt} by name
proc locked_corners {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set found [dict create]
    foreach block [regexp -all -inline -indices {\[\[corner\]\]} $text] {
        set start [lindex $block 1]
        set rest [string range $text $start end]
        set end [string first "\n\[" $rest 1]
        if {$end >= 0} {
            set rest [string range $rest 0 $end]
        }
        if {![regexp -line {^name = "(\w+)"} $rest -> name] || ![regexp -line {^process = "(\w+)"} $rest -> process]} {
            error "$path: a corner without a name or a process"
        }
        set sections [list $process]
        foreach key {res cap hbt} {
            lappend sections [expr {[regexp -line "^$key = \"(\\w+)\"" $rest -> value] ? $value : "typ"}]
        }
        dict set found $name $sections
    }
    if {[dict size $found] == 0} {
        error "$path: no corner"
    }
    return $found
}

test bench-corners-locked {the benches run outside signoff take the sections of the locked corners} -body {
    set found {}
    dict for {name sections} [locked_corners [file join $root signoff dist_amp.limits.toml]] {
        set setting [dict get $::ladder::size::corners $name]
        lappend found $name [expr {[list mos_[lindex $sections 0] {*}[lrange $sections 1 end]] \
            eq [list [dict get $setting section] [dict get $setting rppd] [dict get $setting rppd] [dict get $setting hbt]]}]
    }
    set found
} -result {tt 1 slow_hot 1 fast_cold 1}

test bench-corners-garbled {a limits file without a corner is refused} -setup {
    set path [makeFile "kind = \"analog\"\n" no_corner.toml]
} -body {
    locked_corners $path
} -cleanup {
    removeFile no_corner.toml
} -returnCodes error -match glob -result {*no_corner.toml: no corner}

test bench-deck-sections {a bench at fast_cold names the ff, bcs and hbt_bcs sections in its deck} -body {
    set folder [file join [temporaryDirectory] power_fast_cold]
    ::ladder::bench::run $root power.sp fast_cold $folder
    set file [open [file join $folder deck.sp]]
    set deck [read $file]
    close $file
    lmap pattern {{cornerMOSlv.lib mos_ff} {cornerHBT.lib hbt_bcs} {cornerRES.lib res_bcs} {cornerCAP.lib cap_bcs} {.temp -40}} {
        expr {[string first $pattern $deck] >= 0}
    }
} -output * -match glob -result {1 1 1 1 1}

# The committed netlist is the tool's circuit

# Device lines of a netlist, each reduced to name, nets and model
proc device_lines {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[string match X* $line]} {
            set words [lsearch -all -inline -not -glob $line m=*]
            lappend found [join $words]
        }
    }
    return [lsort $found]
}

test netlist-matches-tool {xschem's netlist of the written schematic holds the tool's devices, nets and sizes} -body {
    set file [open [file join $root netlist bias.spice]]
    set committed [read $file]
    close $file
    set tool [::ladder::biascell::spice $design]
    # The tool writes rppd sizes in um, xschem in m
    set tool [regsub -all {(rppd w=[0-9.]+)u l=([0-9.]+)u b=0} $tool {\1e-6 l=\2e-6 b=0}]
    set a [device_lines $committed]
    set b [device_lines $tool]
    list [llength $a] [expr {$a eq $b}]
} -result {143 1}

test schematic-ports {the schematic has the seven ports and a label on every pin} -body {
    set text [::ladder::biascell::schematic $design]
    set pins 0
    foreach device [::ladder::biascell::devices $design] {
        incr pins [llength [dict keys [lindex $device 2]]]
    }
    list [regexp -all {iopin.sym} $text] [expr {[regexp -all {lab_pin.sym} $text] == $pins}]
} -result {7 1}

# Benches written from the sizes

# Read a file whole
proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Decks written from a copy of the sizes file with one change
proc changed_decks {change} {
    global sizes
    set copy $sizes
    foreach {key part value} $change {
        dict set copy $key $part $value
    }
    set path [makeFile "# Sizes with [join $change { }]\n$copy" changed_sizes.tcl]
    return [::ladder::biasbench::decks [::ladder::check::read_sizes $path]]
}

test decks-committed {the schematic step writes both decks as they are committed} -body {
    set folder [file join [temporaryDirectory] views]
    exec tclsh [file join $root bin friar-ladder] schematic -cell bias \
        -sizes [file join $root build size dist_amp.tcl] -out $folder
    lmap bench {bias_dc bias_release} {
        string equal [slurp [file join $folder benches $bench.sp]] [slurp [file join $root benches $bench.sp]]
    }
} -cleanup {
    file delete -force $folder
} -result {1 1}

test decks-title {each deck's first line says that the tool wrote it} -body {
    lmap text [dict values [::ladder::biasbench::decks $sizes]] {
        string match "Bias cell * bench, written by bin/friar-ladder schematic -cell bias from the sizes (make netlist)" \
            [lindex [split $text "\n"] 0]
    }
} -result {1 1}

test decks-fingers {22 fingers of M1 show in both decks' M1 lines and in the DC bench's comment} -body {
    set decks [changed_decks {m1 ng 22}]
    set dc [dict get $decks benches/bias_dc.sp]
    list [regexp -all -line {^xm1_\d x\d vgb 0 0 sg13_lv_nmos w=99u l=0.13u ng=22$} $dc] \
        [regexp -all -line {^xm1_\d x\d vgb 0 0 sg13_lv_nmos w=99u l=0.13u ng=22$} [dict get $decks benches/bias_release.sp]] \
        [regexp -line {^\* The .* 99 um \(22 fingers of$} $dc] [regexp -line {^\* 4.5 um, Lm shorted} $dc]
} -cleanup {
    removeFile changed_sizes.tcl
} -result {4 4 1 1}

test decks-scale {a law of 5 mA shows in the law line and its comment} -body {
    set dc [dict get [changed_decks {bias scale 0.005 bias ptat 0.89}] benches/bias_dc.sp]
    list [regexp -line -inline {^let law = .*$} $dc] [regexp -line -inline {^\* Law: .*$} $dc]
} -cleanup {
    removeFile changed_sizes.tcl
} -result {{{let law = 5 * (0.89 * (v(tk) + 273.15) / 300.15 + 0.11) / ratio}} {{* Law: 5.000 mA (0.89 T / 300.15 K + 0.11) / (R / R at typical and 27 C)}}}

test decks-ptat {a ptat share of 0.75 leaves 0.25 to the constant part of the law} -body {
    set dc [dict get [changed_decks {bias ptat 0.75 bias scale 0.00434504}] benches/bias_dc.sp]
    regexp -line -inline {^let law = .*$} $dc
} -cleanup {
    removeFile changed_sizes.tcl
} -result {{let law = 4.34504 * (0.75 * (v(tk) + 273.15) / 300.15 + 0.25) / ratio}}

test decks-stages {five stages give five cascodes in each deck, one stage gives one} -body {
    set found {}
    foreach stages {5 1} {
        dict for {path text} [changed_decks [list spec stages $stages]] {
            lappend found [regexp -all -line {^xm2_\d} $text] [regexp -all -line {^xm1_\d} $text]
        }
        removeFile changed_sizes.tcl
    }
    lappend found [regexp -line {^\* Five cascodes at the drain line} [dict get [changed_decks {spec stages 5}] benches/bias_dc.sp]]
} -cleanup {
    removeFile changed_sizes.tcl
} -result {5 5 5 5 1 1 1 1 1}

test decks-no-choke {a feed of RD alone has no choke, and its choke current is printed as 0} -body {
    set copy $sizes
    dict set copy feed [dict remove [dict get $sizes feed] choke]
    set dc [dict get [::ladder::biasbench::decks $copy] benches/bias_dc.sp]
    list [regexp -all -line {^vch|^xch|i\(vch\)} $dc] [regexp -all -line {^let ichoke = 0$} $dc] \
        [regexp -line {^echo "ichoke_ma = \$&ichoke"$} $dc] [regexp -line {^xrd line rdv 0 rppd w=10u l=1.65u$} $dc] \
        [regexp {fed through RD alone,} $dc]
} -result {0 1 1 1 1}

test decks-no-bias {sizes without the bias law fail} -body {
    ::ladder::biasbench::decks [dict remove $sizes bias]
} -returnCodes error -result {biasbench: the sizes hold no bias}

test decks-no-scale {a bias law without its scale fails} -body {
    set copy $sizes
    ::ladder::biasbench::decks [dict set copy bias [dict remove [dict get $sizes bias] scale]]
} -returnCodes error -result {biasbench: the sizes hold no bias scale}

test decks-no-stages {no stage, or a count that is no number, fails} -body {
    set copy $sizes
    list [catch {::ladder::biasbench::decks [dict set copy spec stages 0]} message] $message \
        [catch {::ladder::biasbench::decks [dict set copy spec stages four]} message] $message
} -result {1 {biasbench: 0 stages is no count of cells} 1 {biasbench: four stages is no count of cells}}

# Starting guesses of the decks' operating points

# Nodes and volts of a deck's one .nodeset card, its continuation lines joined
proc nodeset_of {deck} {
    set cards {}
    set open 0
    foreach line [split $deck "\n"] {
        if {[string match ".nodeset *" $line]} {
            lappend cards [string range $line 9 end]
            set open 1
        } elseif {$open && [string match "+ *" $line]} {
            lset cards end "[lindex $cards end] [string range $line 2 end]"
        } else {
            set open 0
        }
    }
    if {[llength $cards] != 1} {
        error "the deck holds [llength $cards] .nodeset cards, not one"
    }
    set found [dict create]
    foreach part [regexp -all -inline {\S+} [lindex $cards 0]] {
        if {![regexp {^v\(([\w.]+)\)=(\S+)$} $part -> node volts] || ![string is double -strict $volts]} {
            error "cannot read $part in the .nodeset card"
        }
        dict set found $node $volts
    }
    return $found
}

# Nets of a deck's cards before .control, with the inner nets of the bias
# cell and the enable driver as xdut.NET and xdrv.NET where the deck places them
proc deck_nets {deck} {
    global design sizes
    set inner [dict create xdut [list [::ladder::biascell::devices $design] $::ladder::biascell::ports] \
        xdrv [list [::ladder::driver::devices $sizes] $::ladder::driver::ports]]
    set nets {}
    foreach line [split $deck "\n"] {
        if {$line eq ".control"} {
            break
        }
        if {![regexp {^([vrbx])(\w*)\s+(.*)$} $line -> kind name rest]} {
            continue
        }
        set words [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $rest] *=*]
        lappend nets {*}[expr {$kind eq "x" ? [lrange $words 0 end-1] : [lrange $words 0 1]}]
        if {$kind eq "x" && [dict exists $inner x$name]} {
            lassign [dict get $inner x$name] devices ports
            foreach device $devices {
                foreach net [dict values [lindex $device 2]] {
                    if {$net ni $ports} {
                        lappend nets x$name.[string tolower $net]
                    }
                }
            }
        }
    }
    return [lsort -unique $nets]
}

# Nodes and volts of a deck's .nodeset, which must name only nets of the deck
proc checked_nodeset {deck} {
    set nets [deck_nets $deck]
    set state [nodeset_of $deck]
    set unknown {}
    foreach node [dict keys $state] {
        if {$node ni $nets} {
            lappend unknown $node
        }
    }
    if {[llength $unknown] > 0} {
        error "the .nodeset names [join $unknown {, }], which the deck lacks"
    }
    return $state
}

# Each volts of a state against the hand's, within the card's four digits
proc against_hand {state hand} {
    if {[dict keys $state] ne [dict keys $hand]} {
        return "nodes [dict keys $state], wanted [dict keys $hand]"
    }
    set found {}
    dict for {node volts} $hand {
        set value [dict get $state $node]
        lappend found $node [expr {$volts == 0 ? ($value == 0 ? "ok" : "found $value") : [near $value $volts 5e-4]}]
    }
    return $found
}

package require ladder::driver
set decks [::ladder::biasbench::decks $sizes]

test nodeset-dc-hand {the DC bench's guess is the settled state at tt that the sizes give, on nets of the deck} -body {
    # Four cells at the law's 27 C current and the budget's 1.083 mA of
    # bias through the 2.7 ohm header from 2.0 V, then through RD of 50 ohm
    # beside the choke's DC resistance; VGB is M1's VGS at tt, and VCAS
    # 0.87 of the line less 20 uA through the divider's 6.4 kohm
    set cells [expr {4 * [dict get $sizes bias scale]}]
    set vdl [expr {2.0 - 2.7 * ($cells + 1.083e-3)}]
    set choke [dict get $sizes feed choke rdc_ohm]
    set line [expr {$vdl - $cells * 50.0 * $choke / (50.0 + $choke)}]
    against_hand [checked_nodeset [dict get $decks benches/bias_dc.sp]] [dict create vdl $vdl line $line \
        vgb [dict get $sizes budgets tt vgs_v] vcas [expr {0.87 * $line - 20e-6 * 6400}]]
} -result {vdl ok line ok vgb ok vcas ok}

test nodeset-release-hand {the release bench's guess is the driver asleep with the keepers' levels, on nets of the deck} -body {
    # EN low: enb at VDD, xa and every second buffer output at VDDL, HOLD
    # high, VDL and the line down; VCAS at 0.546 of VDDL plus the keeper's lift
    set vgb [dict get $sizes budgets tt vgs_v]
    set vcas [expr {0.546 * 2.0 + [dict get $sizes driver keeper vcas lift_mv] * 1e-3}]
    against_hand [checked_nodeset [dict get $decks benches/bias_release.sp]] [dict create xdrv.enb 1.2 xdrv.xa 2.0 \
        xdrv.xb 0 xdrv.b1 0 xdrv.b2 2.0 xdrv.b3 0 xdrv.hg 2.0 xdrv.holdb 0 hold 2.0 xdrv.holdd 0 \
        vdl 0 line 0 vgb $vgb vcas $vcas]
} -result {xdrv.enb ok xdrv.xa ok xdrv.xb ok xdrv.b1 ok xdrv.b2 ok xdrv.b3 ok xdrv.hg ok xdrv.holdb ok hold ok xdrv.holdd ok vdl ok line ok vgb ok vcas ok}

test nodeset-supply {a drain-line supply of 2.2 V lifts VDL and the line 0.2 V, VCAS 0.174 V, HOLD to 2.2 V and the keeper's VCAS 0.109 V} -body {
    set changed [changed_decks {spec vdrain_v 2.2}]
    set found {}
    foreach path {benches/bias_dc.sp benches/bias_release.sp} {
        set was [nodeset_of [dict get $decks $path]]
        set now [nodeset_of [dict get $changed $path]]
        foreach node {vdl line vcas hold xdrv.xa} {
            if {[dict exists $was $node]} {
                lappend found $node [format %.3f [expr {[dict get $now $node] - [dict get $was $node]}]]
            }
        }
    }
    set found
} -cleanup {
    removeFile changed_sizes.tcl
} -result {vdl 0.200 line 0.200 vcas 0.174 vdl 0.000 line 0.000 vcas 0.109 hold 0.200 xdrv.xa 0.200}

test nodeset-buffer {a buffer of two inverters puts b1 low and the header's gate high} -body {
    set copy $sizes
    dict set copy driver buffer stages [lrange [dict get $sizes driver buffer stages] 0 1]
    set state [nodeset_of [dict get [::ladder::biasbench::decks $copy] benches/bias_release.sp]]
    list [dict get $state xdrv.b1] [dict get $state xdrv.hg] [dict exists $state xdrv.b2]
} -result {0 2 0}

test nodeset-unknown-node {a guess for a net that the deck lacks fails} -body {
    set deck [string map {v(line)= v(xdut.nokit)=} [dict get $decks benches/bias_dc.sp]]
    checked_nodeset $deck
} -returnCodes error -result {the .nodeset names xdut.nokit, which the deck lacks}

test nodeset-driver-net-in-dc {a guess for the driver's net in the DC bench, which has no driver, fails} -body {
    set deck [string map {v(vgb)= v(xdrv.xa)=} [dict get $decks benches/bias_dc.sp]]
    checked_nodeset $deck
} -returnCodes error -result {the .nodeset names xdrv.xa, which the deck lacks}

test nodeset-garbled {a garbled value or a missing card fails} -body {
    set deck [dict get $decks benches/bias_dc.sp]
    list [catch {nodeset_of [regsub {v\(vgb\)=\S+} $deck {v(vgb)=0.64x}]} message] $message \
        [catch {nodeset_of [regsub -line {^\.nodeset .*$} $deck {}]} message] $message
} -result {1 {cannot read v(vgb)=0.64x in the .nodeset card} 1 {the deck holds 0 .nodeset cards, not one}}

test decks-no-budget {sizes without M1's VGS at tt or without the driver's buffer fail} -body {
    set copy $sizes
    dict set copy budgets tt [dict remove [dict get $sizes budgets tt] vgs_v]
    set other $sizes
    dict set other driver [dict remove [dict get $sizes driver] buffer]
    list [catch {::ladder::biasbench::decks $copy} message] $message \
        [catch {::ladder::biasbench::decks $other} message] $message
} -result {1 {biasbench: the sizes hold no budgets tt vgs_v} 1 {biasbench: the sizes hold no driver buffer stages}}

# DC bench at tt, run by ngspice outside signoff

proc bias_dc {} {
    global root dc_log
    set log [::ladder::bench::run $root bias_dc.sp tt [file join [temporaryDirectory] bias_dc]]
    set dc_log $log
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set figures $name $value
    }
    if {![dict exists $figures icell_ma]} {
        error "bias_dc gave no figures:\n$log"
    }
    return $figures
}
set dc [bias_dc]

test dc-op-direct {ngspice finds the DC bench's operating point at tt from its guess, without stepping gmin or the sources} -body {
    regexp -all -line {gmin stepping|source stepping|Transient op} $dc_log
} -result 0

test dc-dvbe-hand {the difference of the two VBE across R1 within 15% of VT ln 8 = 53.8 mV at 27 C} -body {
    set hand [expr {8.617333e-5 * 300.15 * log(8) * 1e3}]
    expr {abs([dict get $dc dvbe_mv] / $hand - 1) < 0.15}
} -result 1

test dc-cell-current {one gain cell draws the bias law's current within 3% at tt} -body {
    expr {abs([dict get $dc cell_err_pct]) < 3.0}
} -result 1

test dc-law-hand {the bench's law at tt is the sizing's current} -body {
    near [dict get $dc law_ma] [expr {[dict get $sizes bias scale] * 1e3}] 1e-4
} -result ok

test dc-budget {the cell draws under the 1.3 mA of the bias_vdl_current row from the drain-line supply} -body {
    expr {[dict get $dc idl_ma] < 1.3}
} -result 1

test dc-budget-draws {the power budget's 27 C draws from VDL and VDD lie within 2% of the bench at tt} -body {
    list [near [expr {$::ladder::size::bias_vdl_current * 1e3}] [dict get $dc idl_ma] 0.02] \
        [near [expr {$::ladder::size::bias_vdd_current * 1e3}] [dict get $dc idd_ma] 0.02]
} -result {ok ok}

test dc-feed-currents {RD and the choke carry the cells' current from VDL into the line, the choke the most} -body {
    set stages [dict get $sizes spec stages]
    set line [expr {[dict get $dc ird_ma] + [dict get $dc ichoke_ma]}]
    list [expr {[dict get $dc ird_ma] > 0}] [expr {[dict get $dc ichoke_ma] > [dict get $dc ird_ma]}] \
        [near $line [expr {$stages * [dict get $dc icell_ma]}] 0.01]
} -result {1 1 ok}

finish
