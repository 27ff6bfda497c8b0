# Testbenches of the amplifier

package require ladder::xschem

namespace eval ::ladder::testbench {
    namespace export devices code views

    # Benches that the tool writes, each a deck benches/NAME.sp netlisted by
    # xschem from xschem/tb_NAME.sch
    variable benches {sparam power}

    # Port impedance in ohm
    variable z0 50

    # Grid of the S-parameter bench: 20 points a decade to 1 GHz, then
    # 250 MHz steps to 60 GHz, in two sp runs that both hold 1 GHz
    variable sweeps {
        {sp dec 20 10e6 1e9} low.txt
        {sp lin 237 1e9 60e9} high.txt
    }
}

# Supplies of every bench: VDD and EN at {vdd}, VDDL at {vdrain}
proc ::ladder::testbench::supplies {} {
    return [list \
        [list VDD vsource {p vdd m 0} {value "dc {vdd}"}] \
        [list VDDL vsource {p vddl m 0} {value "dc {vdrain}"}] \
        [list VEN vsource {p en m 0} {value "dc {vdd}"}]]
}

# The amplifier as xdut, between the nets in and out
proc ::ladder::testbench::amplifier {} {
    return [list xdut dist_amp {IN in OUT out EN en VDD vdd VDDL vddl VSS 0} {}]
}

# Devices of one bench
proc ::ladder::testbench::devices {bench} {
    variable z0
    set found [supplies]
    switch -- $bench {
        sparam {
            lappend found [list VP1 vsource {p in m 0} [list value "dc 0 ac 1 portnum 1 z0 $z0"]] \
                [list VP2 vsource {p out m 0} [list value "dc 0 ac 0 portnum 2 z0 $z0"]]
        }
        power {
            lappend found [list VIN vsource {p in m 0} {value "dc 0"}] [list VOUT vsource {p out m 0} {value "dc 0"}]
        }
        default {
            error "testbench: no bench $bench, only [join $::ladder::testbench::benches {, }]"
        }
    }
    lappend found [amplifier]
    return $found
}

# Netlist text of one bench: the coupling cards and the control script
# The K cards of the amplifier's spirals address xdut, so they are read by
# each bench of the amplifier and not by every simulation.
proc ::ladder::testbench::code {bench} {
    variable sweeps
    set lines [list {.include $ROOT/models/dist_amp_k.spice} ".control" "set num_threads=1"]
    switch -- $bench {
        sparam {
            lappend lines "set wr_singlescale" "set wr_vecnames"
            foreach {sweep file} $sweeps {
                lappend lines $sweep "wrdata $file S_1_1 S_2_1 S_1_2 S_2_2"
            }
        }
        power {

            # Sum V times I of every supply
            lappend lines "op" \
                "let p_vdd = -v(vdd) * i(vdd) * 1e3" \
                "let p_vddl = -v(vddl) * i(vddl) * 1e3" \
                "let p_en = -v(en) * i(ven) * 1e3" \
                "let total = p_vdd + p_vddl + p_en" \
                "let i_vddl = -i(vddl) * 1e3" \
                "let i_vdd = -i(vdd) * 1e3" \
                {echo power_mw = $&total} \
                {echo vdd_mw = $&p_vdd} \
                {echo vddl_mw = $&p_vddl} \
                {echo vddl_ma = $&i_vddl} \
                {echo vdd_ma = $&i_vdd}
        }
        default {
            error "testbench: no bench $bench, only [join $::ladder::testbench::benches {, }]"
        }
    }
    lappend lines ".endc"
    return [join $lines "\n"]
}

# Schematic of one bench
proc ::ladder::testbench::schematic {bench} {
    ::ladder::xschem::cell dist_amp {IN OUT EN VDD VDDL VSS}
    return [::ladder::xschem::schematic "Amplifier testbench $bench, written by friar-ladder schematic" {} \
        [devices $bench] [list [code $bench]]]
}

package provide ladder::testbench 0.1
