# Noise figure of the amplifier

# Find the ladder packages also when run as signoff's post script
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require ladder::wrdata

namespace eval ::ladder::noise {
    namespace export factor nf_max_db post

    # Band of the figure in Hz, ends included, and the points of its grid
    variable band {1e9 20e9}
    variable points 77

    # Reference temperature of the noise figure in K
    variable reference 290.0
    variable boltzmann 1.380649e-23

    # File that the bench writes
    variable file noise.txt

    # Widen the band by one part in 1e9, so a grid point meant to lie on an
    # edge still counts after rounding
    variable edge 1e-9
}

# Noise factor from ngspice's input-referred noise density in V/sqrt(Hz)
# inoise is referred to the voltage source in series with the source
# resistor, so the source's own part is the open-circuit 4kTR at the
# simulation temperature and not the kTR that reaches a matched load.
proc ::ladder::noise::factor {density kelvin ohm} {
    variable reference
    variable boltzmann
    if {$kelvin <= 0 || $ohm <= 0} {
        error "noise: the source at $kelvin K and $ohm ohm cannot be a reference"
    }
    set source [expr {4 * $boltzmann * $kelvin * $ohm}]
    expr {1 + ($density * $density - $source) / (4 * $boltzmann * $reference * $ohm)}
}

# Greatest noise figure in the band in dB
proc ::ladder::noise::nf_max_db {curves} {
    variable band
    variable edge
    lassign $band low high
    set frequencies [dict get $curves frequency]

    # Check that the grid spans the band
    if {[lindex $frequencies 0] > $low * (1 + $edge) || [lindex $frequencies end] < $high * (1 - $edge)} {
        error [format "noise: the grid runs from %g GHz to %g GHz and does not span %g GHz to %g GHz" \
            [expr {[lindex $frequencies 0] / 1e9}] [expr {[lindex $frequencies end] / 1e9}] \
            [expr {$low / 1e9}] [expr {$high / 1e9}]]
    }

    # Take the greatest factor inside the band
    set greatest ""
    foreach frequency $frequencies density [dict get $curves inoise_spectrum] \
            kelvin [dict get $curves source_kelvin] ohm [dict get $curves source_ohm] {
        if {$frequency < $low * (1 - $edge) || $frequency > $high * (1 + $edge)} {
            continue
        }
        set value [factor $density $kelvin $ohm]

        # Refuse a factor below 1, which only a miscounted source or a device
        # with negative noise can give
        if {$value < 1 - 1e-6} {
            error [format "noise: the noise factor is %.6g at %g GHz, below 1" $value [expr {$frequency / 1e9}]]
        }
        if {$greatest eq "" || $value > $greatest} {
            set greatest $value
        }
    }
    if {$greatest eq ""} {
        error [format "noise: no grid point lies from %g GHz to %g GHz" [expr {$low / 1e9}] [expr {$high / 1e9}]]
    }
    expr {10 * log10(max($greatest, 1.0))}
}

# Figure of the noise bench from the file it wrote into folder
proc ::ladder::noise::post {folder} {
    variable file
    set curves [::ladder::wrdata::read_real [file join $folder $file] frequency \
        {inoise_spectrum source_kelvin source_ohm}]
    return [list [format "nf_max_db = %.6g" [nf_max_db $curves]]]
}

# Run as signoff's post script of the noise bench
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::ladder::wrdata::post_script noise ::ladder::noise::post
}

package provide ladder::noise 0.1
