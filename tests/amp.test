# Tests of the amplifier's schematic, coupling cards and testbenches

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require ladder::amp
package require ladder::bench
package require ladder::check
package require ladder::sparam

set sizes [::ladder::check::read_sizes [file join $root build size dist_amp.tcl]]
set views [::ladder::amp::views $sizes]
set devices [::ladder::amp::devices $sizes]

# Find one device by name
proc device {name} {
    global devices
    foreach device $devices {
        if {[lindex $device 0] eq $name} {
            return $device
        }
    }
    error "no device $name"
}

# Sizes by hand

test coupling-side {CIN of 31.83 pF, 5 ohm at 1 GHz: 1.5 fF/um2 s2 + 0.16 fF/um s gives s = 145.62 um} -body {
    set parameters [lindex [device CIN] 3]
    list [dict get $parameters w] [dict get $parameters l] [lindex [device COUT] 3] [lindex [device CGB] 3]
} -result {145.62u 145.62u {w 145.62u l 145.62u} {w 145.62u l 145.62u}}

test line-spirals {the full sections take the line spiral and the ends the half spiral} -body {
    list [lindex [device LG2] 3] [lindex [device LDH1] 3] [lindex [device LCH] 3]
} -result {{w 11u s 2.1u d 22.62u nr_r 3} {w 14u s 2.1u d 29.37u nr_r 2} {w 4u s 2.1u d 160u nr_r 7}}

test reverse-end {RD beside the choke ends the drain line on the switched vdl, and RG the gate line on VGB} -body {
    list [lindex [device RD] 2] [lindex [device LCH] 2] [lindex [device RG] 2]
} -result {{P din M vdl} {LA din LB vdl SUB VSS} {P gout M vgb}}

test bias-driver {the enable driver switches VDDL onto vdl and releases the bias cell through HOLD} -body {
    list [lindex [device xbias] 2] [lindex [device xdrv] 2]
} -result {{VDD VDD VDL vdl HOLD hold VGB vgb VCAS vcas VLINE din VSS VSS} {EN EN VDD VDD VDDL VDDL VDL vdl HOLD hold VGB vgb VCAS vcas VSS VSS}}

test sizes-refused {sizes without a feed are refused} -body {
    ::ladder::amp::devices [dict remove $sizes feed]
} -returnCodes error -result {amp: the sizes hold no feed}

# Coupling cards

test pair-mutual {each pair's card keeps the computed mutual inductance on the model's series inductors} -body {
    set kinds [::ladder::couple::kinds $sizes]
    set line [dict get $kinds line]
    set full [::ladder::inductor::inductance {*}$line]
    set series [::ladder::inductor::series_inductance {*}$line]
    lassign [lindex [::ladder::amp::couplings $sizes] 0] first second k
    set wanted [expr {[dict get $sizes coupling k_model] * $full}]
    list $first $second [near [expr {$k * $series}] $wanted 1e-9]
} -result {lg1 ld1 ok}

test card-names {the cards address the spirals of xdut and the Lm inside each cell} -body {
    list [::ladder::amp::inductor_name lg2] [::ladder::amp::inductor_name lm3]
} -result {l.xdut.xlg2.l1 l.xdut.xcell3.xlm.l1}

test card-unplaced {a stray between spirals that the floorplan does not hold is refused} -body {
    set changed $sizes
    ::ladder::amp::couplings [dict set changed coupling strays {{lq1 lg1 -0.01}}]
} -returnCodes error -result {amp: no spiral lq1 in the floorplan}

test strays-above-limit {every stray card is above the stray limit and the three pairs come first} -body {
    set cards [::ladder::amp::couplings $sizes]
    set small 0
    foreach card [lrange $cards 3 end] {
        if {abs([lindex $card 2]) <= $::ladder::couple::stray_limit} {
            incr small
        }
    }
    list [lrange [lindex $cards 2] 0 1] $small
} -result {{lg3 ld3} 0}

# The committed views are the tool's

test netlist-matches-tool {xschem's netlist of the written schematic holds the tool's devices, nets and sizes} -body {
    set file [open [file join $root netlist dist_amp.spice]]
    set committed [read $file]
    close $file
    set tool [::ladder::xschem::spice dist_amp $::ladder::amp::ports $devices]
    set normal {{text} {
        set found {}
        foreach line [split $text "\n"] {
            if {[regexp {^[Xx]} $line]} {
                lappend found [regsub -all {=([0-9.]+)u(\s|$)} [join [lsearch -all -inline -not -glob $line m=*]] {=\1e-6\2}]
            }
        }
        lsort $found
    }}
    set a [apply $normal $committed]
    set b [apply $normal $tool]
    list [llength $a] [expr {$a eq $b}]
} -result {33 1}

test cards-committed {the committed coupling cards are the tool's} -body {
    set file [open [file join $root models dist_amp_k.spice]]
    set committed [string trimright [read $file]]
    close $file
    expr {$committed eq [dict get $views files models/dist_amp_k.spice]}
} -result 1

test code-quote-refused {a code block with a double quote is refused, since xschem's netlist would drop its rest} -body {
    ::ladder::xschem::schematic title {} {} [list {echo "x = 1"}]
} -returnCodes error -result {xschem: a code block cannot hold a double quote, which xschem's netlist drops}

# The coupling reaches the simulation

# S-parameter curves of the bench at tt from a root whose coupling cards are
# the given text
proc curves {name cards} {
    global root
    set copy [file join [temporaryDirectory] root_$name]
    file delete -force $copy
    file mkdir [file join $copy models]
    foreach folder {benches netlist spec} {
        file link -symbolic [file join $copy $folder] [file join $root $folder]
    }
    file copy [file join $root models inductor2.spice] [file join $copy models]
    set file [open [file join $copy models dist_amp_k.spice] w]
    puts $file $cards
    close $file
    set folder [file join [temporaryDirectory] sparam_$name]
    ::ladder::bench::run $copy sparam.sp tt $folder
    set names {s11 s21 s12 s22}
    set curves [::ladder::sparam::join_sweeps [::ladder::sparam::read_wrdata [file join $folder low.txt] $names] \
        [::ladder::sparam::read_wrdata [file join $folder high.txt] $names]]
    file delete -force $copy $folder
    return $curves
}

test cards-reach-s21 {S21 and K at tt change when the K cards are removed} -body {
    puts "    sparam bench at tt with and without the K cards"
    set with [curves with [dict get $views files models/dist_amp_k.spice]]
    set without [curves without "* no coupling"]
    set most 0.0
    foreach f [dict get $with freq] a [dict get $with s21] b [dict get $without s21] {
        if {$f >= 1e9 && $f <= 20e9} {
            set most [expr {max($most, abs([::ladder::sparam::db $a] - [::ladder::sparam::db $b]))}]
        }
    }
    puts [format "    greatest S21 change from 1 GHz to 20 GHz %.3f dB, least K %.3f with and %.3f without" \
        $most [::ladder::sparam::k_min $with] [::ladder::sparam::k_min $without]]
    list [expr {$most > 0.1}] [expr {abs([::ladder::sparam::k_min $with] - [::ladder::sparam::k_min $without]) > 0.02}]
} -result {1 1}

finish
