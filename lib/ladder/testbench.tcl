# Testbenches of the amplifier

package require ladder::xschem
package require ladder::noise
package require ladder::twotone

namespace eval ::ladder::testbench {
    namespace export devices code views

    # Benches that the tool writes, each a deck benches/NAME.sp netlisted by
    # xschem from xschem/tb_NAME.sch
    variable benches {sparam power noise linearity wake}

    # Port impedance in ohm
    variable z0 50

    # Grid of the S-parameter bench: 20 points a decade to 1 GHz, then
    # 250 MHz steps to 60 GHz, in two sp runs that both hold 1 GHz
    variable sweeps {
        {sp dec 20 10e6 1e9} low.txt
        {sp lin 237 1e9 60e9} high.txt
    }

    # Wake bench: EN rises from a settled sleep at the first edge, then falls
    # and rises again after sleeps of 5 ns, 50 ns and 1 us, each rise opening
    # a window of 60 ns; times in ns as {rise fall} pairs
    variable wake_edges {{2 62} {67 127} {177 237} {1237 1297}}

    # Wake tone: 5 GHz at -30 dBm available, so 20 mV peak open-circuit at the
    # 50 ohm port, switched off through the long sleep so that the solver may
    # take its largest step there; the step in s
    variable tone_hz 5e9
    variable tone_peak 0.02
    variable tone_off {240 1234}
    variable wake_step 25e-12
}

# EN of the wake bench: dc {vdd} for the enabled S-parameter run, and the
# edges of wake_edges in the transient, which starts from EN low
proc ::ladder::testbench::wake_enable {} {
    variable wake_edges
    set points {0 0}
    foreach pair $wake_edges {
        lassign $pair rise fall
        lappend points ${rise}n 0 [format %gn [expr {$rise + 0.1}]] {{vdd}}
        if {$pair ne [lindex $wake_edges end]} {
            lappend points ${fall}n {{vdd}} [format %gn [expr {$fall + 0.1}]] 0
        }
    }
    return "dc {vdd} pwl([join $points])"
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
        noise {
            lappend found [list VIN vsource {p src m 0} {value "dc 0 ac 1"}]
        }
        wake {
            set found [lreplace $found 2 2 [list VEN vsource {p en m 0} [list value [wake_enable]]]]
            lappend found [list VP1 vsource {p in m tone} [list value "dc 0 ac 1 portnum 1 z0 $z0"]] \
                [list VP2 vsource {p out m 0} [list value "dc 0 ac 0 portnum 2 z0 $z0"]]
        }
        linearity {
            set amplitude [format %.6g [::ladder::twotone::source_amplitude]]
            lassign $::ladder::twotone::tones low high
            lappend found [list VTONE1 vsource {p tone m 0} [list value "dc 0 sin(0 $amplitude $low)"]] \
                [list VTONE2 vsource {p src m tone} [list value "dc 0 sin(0 $amplitude $high)"]]
        }
        default {
            error "testbench: no bench $bench, only [join $::ladder::testbench::benches {, }]"
        }
    }
    lappend found [amplifier]
    return $found
}

# Bench resistors as netlist lines, source RS from src to in and load RL on out
# The writer has no resistor symbol, so the two resistors go into the code
# block. RL is noiseless in the noise bench, because the noise figure counts
# the source and the amplifier only and a noisy load would give a plain wire
# 3 dB.
proc ::ladder::testbench::resistors {bench} {
    variable z0
    switch -- $bench {
        noise {
            return [list "RS src in $z0" "RL out 0 $z0 noisy=0"]
        }
        linearity {
            return [list [format "RS src in %g" $::ladder::twotone::source_ohm] \
                [format "RL out 0 %g" $::ladder::twotone::load_ohm]]
        }
    }
    return {}
}

# Netlist text of one bench: the coupling cards and the control script
# The K cards of the amplifier's spirals address xdut, so they are read by
# each bench of the amplifier and not by every simulation.
proc ::ladder::testbench::code {bench} {
    variable sweeps
    set lines [list {.include $ROOT/models/dist_amp_k.spice} {*}[resistors $bench] ".control" "set num_threads=1"]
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
                {echo vdd_ma = $&i_vdd} \
                "alter ven dc = 0" \
                "op" \
                "let pd = (-i(vdd) - i(vddl) - i(ven)) * 1e6" \
                "let pd_vddl = -i(vddl) * 1e6" \
                "let pd_vdd = -i(vdd) * 1e6" \
                {echo pd_current_ua = $&pd} \
                {echo pd_vddl_ua = $&pd_vddl} \
                {echo pd_vdd_ua = $&pd_vdd}
        }
        noise {
            lassign $::ladder::noise::band low high

            # Write the density with the source's temperature and resistance
            # The post script takes them from RS, so the noise figure holds
            # at every corner's temperature.
            lappend lines "noise v(out) vin lin $::ladder::noise::points $low $high" \
                "setplot noise1" \
                "let source_kelvin = 0 * inoise_spectrum + @rs\[temp\] + 273.15" \
                "let source_ohm = 0 * inoise_spectrum + @rs\[resistance\]" \
                "set wr_singlescale" "set wr_vecnames" \
                "wrdata $::ladder::noise::file inoise_spectrum source_kelvin source_ohm"
        }
        wake {
            variable wake_edges
            variable tone_hz
            variable tone_peak
            variable tone_off
            variable wake_step
            lassign $tone_off off on
            set stop [lindex $wake_edges end 1]

            # Tone behind port 1, off through the long sleep
            set lines [linsert $lines 1 \
                [format "btone tone 0 v=%g*sin(2*%.15g*%g*time)*v(gate)" $tone_peak [expr {acos(-1)}] $tone_hz] \
                [format "vgate gate 0 pwl(0 1 %gn 1 %gn 0 %gn 0 %gn 1)" $off [expr {$off + 0.1}] $on [expr {$on + 0.1}]]]

            # Run the enabled S21 at the tone, then the transient from a settled sleep
            lappend lines "set wr_singlescale" "set wr_vecnames" \
                [format "sp lin 1 %g %g" $tone_hz $tone_hz] \
                "wrdata s21.txt S_2_1" \
                [format "tran %gp %gn 0 %gp" 5 $stop [expr {$wake_step * 1e12}]] \
                "wrdata wake.txt v(out) v(tone) v(en)"

            # Record the greatest voltages of cell 1's M1 and M2 and of the
            # VCAS keeper's follower over both edges
            foreach {name expression} {
                m1_vgs v(xdut.g1)
                m1_vds v(xdut.xcell1.mid1)
                m1_vgd v(xdut.g1)-v(xdut.xcell1.mid1)
                m2_vgs v(xdut.xcell1.cg)-v(xdut.xcell1.mid2)
                m2_vds v(xdut.d1)-v(xdut.xcell1.mid2)
                m2_vgd v(xdut.xcell1.cg)-v(xdut.d1)
                m2_vdb v(xdut.d1)
                m2_vsb v(xdut.xcell1.mid2)
                follower_vds v(xdut.xdrv.kf)-v(xdut.vcas)
                follower_vgs v(xdut.xdrv.gn)-v(xdut.vcas)
                follower_vgd v(xdut.xdrv.gn)-v(xdut.xdrv.kf)
                follower_vdb v(xdut.xdrv.kf)
                follower_vsb v(xdut.vcas)
            } {
                lappend lines "let $name = abs($expression)" "meas tran ${name}_max_v max $name"
            }
        }
        linearity {
            set step $::ladder::twotone::step
            set stop [format %g [expr {$::ladder::twotone::settle + $::ladder::twotone::window}]]

            # Tighten the tolerances and step, and put the samples on the step's grid
            # The products lie near 70 dB under the tones, and the default
            # tolerances or a 1 ps step move them by 0.1 dB to 0.2 dB. The
            # run's points sit a fixed fraction of a step off the grid, so
            # linearize acts on them as one filter that lowers every line
            # alike by about a thousandth of a dB.
            lappend lines "option reltol=1e-5 vntol=1e-9 abstol=1e-15" \
                "tran $step $stop 0 $step" \
                "linearize v(src) v(out)" \
                "set wr_singlescale" "set wr_vecnames" \
                "wrdata $::ladder::twotone::file v(src) v(out)"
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
