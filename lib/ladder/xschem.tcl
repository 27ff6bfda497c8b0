# xschem views written by the tool: schematics of devices joined by labels,
# cell symbols, and the subcircuit text that xschem netlists from them

namespace eval ::ladder::xschem {
    namespace export schematic symbol spice pin_order

    # Symbols of the kit, drawn from its sg13g2_pr library
    variable kit {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos npn13G2 rppd cap_cmim}

    # Symbols of the project and of xschem's own library
    variable own {inductor2}
    variable devices {vsource}

    # Pins of each symbol's subcircuit in order, and their places against
    # the symbol's origin as {pin x y}
    variable pins {
        sg13_hv_pmos {{D 20 30} {G -20 0} {S 20 -30} {B 20 0}}
        sg13_hv_nmos {{D 20 -30} {G -20 0} {S 20 30} {B 20 0}}
        sg13_lv_nmos {{D 20 -30} {G -20 0} {S 20 30} {B 20 0}}
        sg13_lv_pmos {{D 20 30} {G -20 0} {S 20 -30} {B 20 0}}
        npn13G2 {{C 20 -30} {B -20 0} {E 20 30} {S 20 0}}
        rppd {{P 0 -30} {M 0 30}}
        cap_cmim {{c0 0 -30} {c1 0 30}}
        inductor2 {{LA 0 -30} {LB 0 30} {SUB 30 30}}
        vsource {{p 0 -30} {m 0 30}}
    }

    # Cell symbols written by the tool, each cell's ports in order
    variable cells [dict create]

    # Columns of devices on a schematic's grid
    variable columns 8
}

# Make a cell's ports known, so that it can be placed as a symbol
proc ::ladder::xschem::cell {name ports} {
    variable cells
    dict set cells $name $ports
}

# Pins of a symbol's subcircuit in order
proc ::ladder::xschem::pin_order {symbol} {
    set order {}
    foreach place [pin_places $symbol] {
        lappend order [lindex $place 0]
    }
    return $order
}

# Places of a symbol's pins, each {pin x y}
# A cell symbol stands its ports on the left edge, 20 apart.
proc ::ladder::xschem::pin_places {symbol} {
    variable pins
    variable cells
    if {[dict exists $pins $symbol]} {
        return [dict get $pins $symbol]
    }
    if {[dict exists $cells $symbol]} {
        set places {}
        set y 0
        foreach port [dict get $cells $symbol] {
            lappend places [list $port -80 $y]
            incr y 20
        }
        return $places
    }
    error "xschem: no symbol $symbol"
}

# Library path of a symbol
proc ::ladder::xschem::symbol_path {symbol} {
    variable kit
    variable own
    variable devices
    variable cells
    if {$symbol in $kit} {
        return sg13g2_pr/$symbol.sym
    }
    if {$symbol in $own || $symbol in $devices || [dict exists $cells $symbol]} {
        return $symbol.sym
    }
    error "xschem: no symbol $symbol"
}

# Text inside a quoted attribute, with xschem's escapes
proc ::ladder::xschem::escape {text} {
    return [string map {\\ \\\\ \" \\\" \{ \\\{ \} \\\}} $text]
}

# Attribute lines of one device, name first, in the form its symbol reads
proc ::ladder::xschem::attributes {name symbol parameters} {
    variable cells
    set words [list "name=$name"]
    set micro {{key} {
        upvar parameters parameters
        format "%s=%ge-6" $key [string trimright [dict get $parameters $key] u]
    }}
    switch -- $symbol {
        npn13G2 {
            lappend words "model=npn13G2" "spiceprefix=X" "Nx=[dict get $parameters Nx]"
        }
        rppd {
            lappend words [apply $micro w] [apply $micro l] "model=rppd" "body=[dict get $parameters body]" \
                "spiceprefix=X" "b=0" "m=1"
        }
        cap_cmim {
            lappend words "model=cap_cmim" [apply $micro w] [apply $micro l] "m=1" "spiceprefix=X"
        }
        inductor2 {
            lappend words "spiceprefix=X"
            foreach key {w s d} {
                lappend words [apply $micro $key]
            }
            lappend words "nr_r=[dict get $parameters nr_r]"
        }
        vsource {
            lappend words "value=\"[escape [dict get $parameters value]]\"" "savecurrent=false"
        }
        sg13_lv_nmos - sg13_lv_pmos - sg13_hv_nmos - sg13_hv_pmos {
            foreach key {l w ng} {
                lappend words "$key=[dict get $parameters $key]"
            }
            lappend words "m=1" "model=$symbol" "spiceprefix=X"
        }
        default {
            if {![dict exists $cells $symbol]} {
                error "xschem: no symbol $symbol"
            }
        }
    }
    return $words
}

# Schematic text: ports as iopins, every device on a grid with each pin
# joined to its net by a label, and code blocks of netlist text
# Each device is {name symbol pins parameters}, pins a dict of pin to net.
proc ::ladder::xschem::schematic {title ports devices {code {}}} {
    variable columns
    set lines [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}" \
        "T {$title} -200 -500 0 0 0.4 0.4 {}"]
    set index 0
    foreach port $ports {
        incr index
        lappend lines [format "C {iopin.sym} -600 %d 0 1 {name=p%d lab=%s}" [expr {-400 + 40 * $index}] $index $port]
    }
    set label 0
    set column 0
    set row 0
    foreach device $devices {
        lassign $device name symbol pins parameters
        set x [expr {$column * 240}]
        set y [expr {$row * 200}]
        set words [attributes $name $symbol $parameters]
        if {[llength $words] > 1} {
            set text "[join $words "\n"]\n"
        } else {
            set text [lindex $words 0]
        }
        lappend lines [format "C {%s} %d %d 0 0 {%s}" [symbol_path $symbol] $x $y $text]
        foreach place [pin_places $symbol] {
            lassign $place pin dx dy
            if {![dict exists $pins $pin]} {
                error "xschem: $name has no net on its pin $pin"
            }
            incr label
            lappend lines [format "C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" [expr {$x + $dx}] [expr {$y + $dy}] \
                [expr {$dx > 0 ? 1 : 0}] $label [dict get $pins $pin]]
        }
        incr column
        if {$column == $columns} {
            set column 0
            incr row
        }
    }
    set index 0
    foreach block $code {
        if {[string first "\"" $block] >= 0} {
            error "xschem: a code block cannot hold a double quote, which xschem's netlist drops"
        }
        incr index
        lappend lines [format "C {code_shown.sym} -600 %d 0 0 {name=s%d only_toplevel=false value=\"%s\"}" \
            [expr {200 * $index}] $index [escape $block]]
    }
    return [join $lines "\n"]
}

# Symbol text of a cell: a box with its ports on the left edge in order, so
# that xschem writes them in that order, netlisted as an instance of the
# cell's subcircuit without descending into its schematic
proc ::ladder::xschem::symbol {name ports} {
    set height [expr {20 * [llength $ports]}]
    set lines [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" \
        "K {type=primitive\nformat=\"@name @pinlist $name\"\ntemplate=\"name=x1\"\n}" "V {}" "S {}" "E {}" \
        [format "L 4 -60 -20 60 -20 {}"] [format "L 4 -60 %d 60 %d {}" $height $height] \
        [format "L 4 -60 -20 -60 %d {}" $height] [format "L 4 60 -20 60 %d {}" $height] \
        "T {@symname} -40 -40 0 0 0.3 0.3 {}" "T {@name} -40 [expr {$height + 5}] 0 0 0.2 0.2 {}"]
    set y 0
    foreach port $ports {
        lappend lines [format "B 5 -82.5 %g -77.5 %g {name=%s dir=inout}" [expr {$y - 2.5}] [expr {$y + 2.5}] $port] \
            "L 4 -80 $y -60 $y {}" "T {$port} -55 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        incr y 20
    }
    return [join $lines "\n"]
}

# Subcircuit text of a cell in the form that xschem writes
proc ::ladder::xschem::spice {name ports devices} {
    variable cells
    set lines [list ".subckt $name [join $ports]"]
    foreach device $devices {
        lassign $device instance symbol pins parameters
        if {[dict exists $cells $symbol]} {
            set nets {}
            foreach pin [pin_order $symbol] {
                lappend nets [dict get $pins $pin]
            }
            lappend lines "$instance [join $nets] $symbol"
            continue
        }
        set nets {}
        foreach pin [pin_order $symbol] {
            lappend nets [dict get $pins $pin]
        }
        if {$symbol eq "rppd"} {
            lappend nets [dict get $parameters body]
            dict unset parameters body
        }
        set words {}
        dict for {key value} $parameters {
            lappend words $key=$value
        }
        lappend lines "X$instance [join $nets] $symbol [join $words]"
    }
    lappend lines ".ends"
    return [join $lines "\n"]
}

package provide ladder::xschem 0.1
