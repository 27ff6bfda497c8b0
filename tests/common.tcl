# Shared set-up of the tcltest suites

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

# Print each result as it comes, also into a pipe
fconfigure stdout -buffering line

if {![info exists ::env(PYTHON_EXE)]} {
    set ::env(PYTHON_EXE) python3
}
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

# Keep each suite's files under build/
set scratch [file join $root build tests [file rootname [file tail $argv0]]]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch
package require ladder::inductor

# Read the suite's listed misses
proc read_misses {path suite} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(.+)$} $line -> listed name reason]} {
            error "$path: cannot read '$line', expected a suite, a test and a reason"
        }
        if {$listed eq $suite} {
            dict set misses $name $reason
        }
    }
    close $file
    return $misses
}
if {![info exists ::env(MISSES)]} {
    set ::env(MISSES) [file join $root tests misses]
}
set misses [read_misses $::env(MISSES) [file tail $argv0]]
set missed 0

# Count a listed case that fails as a miss, and a listed case that passes as a failure
rename test {}
proc test {name args} {
    global misses missed
    if {![dict exists $misses $name]} {
        return [uplevel 1 [list ::tcltest::test $name {*}$args]]
    }
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        incr ::tcltest::numTests(Failed) -1
        incr missed
        puts "MISS $name (listed: [dict get $misses $name])"
    } else {
        incr ::tcltest::numTests(Failed)
        puts "==== $name passes but is listed in tests/misses; remove its line"
    }
}

# Print the tally that tests/run adds up, then leave
proc finish {} {
    global missed
    set passed $::tcltest::numTests(Passed)
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    puts "$passed passed, $failed failed, $missed listed misses"
    exit [expr {$failed > 0}]
}

# Compare two numbers within a relative tolerance
proc near {found wanted tolerance} {
    if {abs($found - $wanted) <= $tolerance * abs($wanted)} {
        return ok
    }
    return "found $found, wanted $wanted within [expr {$tolerance * 100}]%"
}

# Sizings that suites share

# Folder of the size step's run on a specification, named by a hash of the
# specification, the tables with the bias records, the tool and tclsh
# A changed input gives a new folder, so a kept run is never stale, and
# the folder lies outside every suite's own, which each suite empties.
proc sizing_folder {spec} {
    global root
    set inputs [list $spec [file join $root bin friar-ladder]]
    lappend inputs {*}[lsort [glob [file join $root lib ladder *.tcl]]]
    lappend inputs {*}[lsort [glob -type f [file join $root tables *] [file join $root tables * *]]]
    set sums [exec sha1sum {*}$inputs]
    set hash [lindex [exec sha1sum << "[info patchlevel]\n$sums"] 0]
    return [file join $root build tests sizings [file rootname [file tail $spec]]-$hash]
}

# Command line that sizes a specification into its shared folder
proc sizing_command {spec folder} {
    global root
    list [info nameofexecutable] [file join $root bin friar-ladder] size -spec $spec -tables [file join $root tables] \
        -out [file join $folder dist_amp.tcl]
}

# Keep what a sizing printed and its exit code, the code last so that it
# marks a whole run
# A run that a signal ended is not kept, because it says nothing of the inputs.
proc keep_sizing {folder output options} {
    set errorcode [expr {[dict exists $options -errorcode] ? [dict get $options -errorcode] : "NONE"}]
    switch -- [lindex $errorcode 0] {
        NONE { set code 0 }
        CHILDSTATUS { set code [lindex $errorcode 2] }
        default { return }
    }
    file mkdir $folder
    set file [open [file join $folder printed.txt] w]
    puts -nonewline $file $output
    close $file
    set file [open [file join $folder code] w]
    puts $file $code
    close $file
}

# Exit code and printed output of a kept sizing, or nothing where none is kept
proc kept_sizing {folder} {
    if {![file exists [file join $folder code]]} {
        return {}
    }
    list [string trim [read_text [file join $folder code]]] [read_text [file join $folder printed.txt]]
}

# Runs that make has just done

# Whether make holds a target of the committed specification up to date
# MAKEFLAGS is cleared, so that the variables of an enclosing make test do
# not reach make -q.
proc made {target} {
    global root
    expr {![catch {exec env -u MAKEFLAGS make -C $root -q --no-print-directory SPEC=spec/dist_amp.spec \
        BUILD=build TABLES=tables $target 2>@1}]}
}

# Text of a file
proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}
