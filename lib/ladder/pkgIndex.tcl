# Package index of ladder
package ifneeded ladder::inductor 0.1 [list source [file join $dir inductor.tcl]]
package ifneeded ladder::characterise 0.1 [list source [file join $dir characterise.tcl]]
package ifneeded ladder::tables 0.1 [list source [file join $dir tables.tcl]]
package ifneeded ladder::spec 0.1 [list source [file join $dir spec.tcl]]
package ifneeded ladder::size 0.1 [list source [file join $dir size.tcl]]
package ifneeded ladder::check 0.1 [list source [file join $dir check.tcl]]
