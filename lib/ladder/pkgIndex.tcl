# Package index of ladder
package ifneeded ladder::inductor 0.1 [list source [file join $dir inductor.tcl]]
package ifneeded ladder::characterise 0.1 [list source [file join $dir characterise.tcl]]
package ifneeded ladder::tables 0.1 [list source [file join $dir tables.tcl]]
