# Characterisation of sg13_lv_nmos

package require cmdline

namespace eval ::ladder::characterise {
    namespace export main sections_in_kit deck parse write_table run

    # Find the project root from this file, never from the current folder
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Corners and temperatures of the tables
    variable sections {mos_tt mos_ss mos_ff mos_sf mos_fs}
    variable temperatures {-40 27 85}

    # Sweep of each table
    variable lengths {0.13 0.2 0.3}
    variable drains {0.3 0.6 0.9 1.2}
    variable gate_first 0.2
    variable gate_step 0.025
    variable gate_count 41

    # Device drawn as in the gain cell, 5.5 um fingers
    variable finger 5.5
    variable fingers 20

    # Capacitances are read well below fT
    variable frequency 100e6

    # Columns of a table
    variable columns {l_um vds_v vgs_v id_ua_per_um gm_id_per_v gm_us_per_um gds_us_per_um
        cgg_ff_per_um cdd_ff_per_um cgd_ff_per_um cdg_ff_per_um}

    variable ngspice ngspice
}

# Paths of the kit files that a run needs
proc ::ladder::characterise::kit_files {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "characterise: PDK_ROOT is not set"
    }
    set base [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set files [dict create library [file join $base models cornerMOSlv.lib] spiceinit [file join $base .spiceinit]]
    dict for {name path} $files {
        if {![file readable $path]} {
            error "characterise: the kit file $path is missing"
        }
    }
    return $files
}

# Corner sections that the kit's cornerMOSlv holds
proc ::ladder::characterise::sections_in_kit {} {
    set file [open [dict get [kit_files] library]]
    set text [read $file]
    close $file
    return [regexp -all -inline -line -nocase {^\.lib\s+(\S+)\s*$} $text]
}

# Name of the table of one corner
proc ::ladder::characterise::table_name {section temperature} {
    return "${section}_${temperature}C.csv"
}

# Deck of one corner and temperature
# Copy a of each device takes AC on the gate and copy b on the drain, so one
# AC run gives Y11 and Y21 from a and Y22 and Y12 from b.
proc ::ladder::characterise::deck {section temperature} {
    variable lengths
    variable drains
    variable gate_first
    variable gate_step
    variable gate_count
    variable finger
    variable fingers
    variable frequency

    set width [expr {$finger * $fingers}]
    set lines [list "Characterisation of sg13_lv_nmos, $section at $temperature C" \
        ".lib cornerMOSlv.lib $section" ".temp $temperature" \
        "vga ga 0 dc $gate_first ac 1" "vgb gb 0 dc $gate_first"]
    set devices {}
    foreach length $lengths {
        foreach drain $drains {
            set tag [format "l%03d_d%03d" [expr {round($length * 100)}] [expr {round($drain * 100)}]]
            lappend devices $tag $length $drain
            lappend lines \
                "vga_$tag ga ga_$tag 0" \
                "vda_$tag da_$tag 0 dc $drain" \
                "xa_$tag da_$tag ga_$tag 0 0 sg13_lv_nmos w=${width}u l=${length}u ng=$fingers" \
                "vgb_$tag gb gb_$tag 0" \
                "vdb_$tag db_$tag 0 dc $drain ac 1" \
                "xb_$tag db_$tag gb_$tag 0 0 sg13_lv_nmos w=${width}u l=${length}u ng=$fingers"
        }
    }

    set gates {}
    for {set step 0} {$step < $gate_count} {incr step} {
        lappend gates [format %.3f [expr {$gate_first + $step * $gate_step}]]
    }
    set omega [format %.10g [expr {2 * acos(-1.0) * $frequency}]]
    lappend lines ".control" "set num_threads=1" "foreach gate $gates" \
        "alter vga dc = \$gate" "alter vgb dc = \$gate" "op"
    foreach {tag length drain} $devices {
        lappend lines \
            "let id_$tag = -i(vda_$tag)" \
            "let gm_$tag = @n.xa_$tag.nsg13_lv_nmos\[gm\]" \
            "let gds_$tag = @n.xa_$tag.nsg13_lv_nmos\[gds\]" \
            "echo \"dc $length $drain \$gate \$&id_$tag \$&gm_$tag \$&gds_$tag\""
    }
    lappend lines "ac lin 1 $frequency $frequency"
    foreach {tag length drain} $devices {
        lappend lines \
            "let cgg_$tag = imag(i(vga_$tag)) / $omega" \
            "let cdd_$tag = imag(-i(vdb_$tag)) / $omega" \
            "let cgd_$tag = -imag(i(vgb_$tag)) / $omega" \
            "let cdg_$tag = imag(i(vda_$tag)) / $omega" \
            "echo \"ac $length $drain \$gate \$&cgg_$tag \$&cdd_$tag \$&cgd_$tag \$&cdg_$tag\""
    }
    lappend lines "destroy all" "end" "echo \"rows done\"" ".endc" ".end"
    return [join $lines "\n"]
}

# Rows of a run's log, each {l vds vgs id gm gds cgg cdd cgd cdg} in SI units
# The operating point and the AC run print a line each, which are joined by
# length, VDS and VGS.
proc ::ladder::characterise::parse {log where} {
    variable lengths
    variable drains
    variable gate_count
    set found [dict create dc {} ac {}]
    set done 0
    foreach line [split $log "\n"] {
        set words [split [string trim $line]]
        set kind [lindex $words 0]
        if {$kind in {dc ac} && [llength $words] > 1} {
            if {[llength $words] != ($kind eq "dc" ? 7 : 8)} {
                error "characterise: $where: a line of [llength $words] words: $line"
            }
            foreach value [lrange $words 1 end] {
                if {![string is double -strict $value]} {
                    error "characterise: $where: '$value' is not a number in: $line"
                }
            }
            set key [format "%g %g %.3f" {*}[lrange $words 1 3]]
            if {[dict exists $found $kind $key]} {
                error "characterise: $where: two $kind lines for L, VDS and VGS $key"
            }
            dict set found $kind $key [lrange $words 4 end]
        } elseif {[string trim $line] eq "rows done"} {
            set done 1
        }
    }
    set expected [expr {[llength $lengths] * [llength $drains] * $gate_count}]
    foreach kind {dc ac} {
        if {!$done || [dict size [dict get $found $kind]] != $expected} {
            error "characterise: $where: [dict size [dict get $found $kind]] $kind lines of $expected, the run was cut short"
        }
    }
    set rows {}
    dict for {key values} [dict get $found dc] {
        if {![dict exists $found ac $key]} {
            error "characterise: $where: no ac line for L, VDS and VGS $key"
        }
        lappend rows [concat $key $values [dict get $found ac $key]]
    }
    return $rows
}

# Write one table, per um of width
proc ::ladder::characterise::write_table {path section temperature rows} {
    variable finger
    variable fingers
    variable columns
    set width [expr {$finger * $fingers}]
    set lines [list "# Generated by bin/friar-ladder characterise from the kit's cornerMOSlv.lib, $section at $temperature C, sg13_lv_nmos of $fingers fingers of $finger um (make tables)" \
        [join $columns ,]]
    foreach row [lsort -command compare_rows $rows] {
        lassign $row length drain gate current gm gds cgg cdd cgd cdg
        if {!($current > 0)} {
            error "characterise: $section at $temperature C: no drain current at L $length, VDS $drain, VGS $gate"
        }
        set values [list $length $drain [format %.3f $gate]]
        foreach value [list [expr {$current / $width * 1e6}] [expr {$gm / $current}] \
                [expr {$gm / $width * 1e6}] [expr {$gds / $width * 1e6}] \
                [expr {$cgg / $width * 1e15}] [expr {$cdd / $width * 1e15}] [expr {$cgd / $width * 1e15}] \
                [expr {$cdg / $width * 1e15}]] {
            lappend values [format %.6g $value]
        }
        lappend lines [join $values ,]
    }
    set file [open $path w]
    puts $file [join $lines "\n"]
    close $file
}

# Order rows by length, VDS and VGS
proc ::ladder::characterise::compare_rows {a b} {
    foreach x [lrange $a 0 2] y [lrange $b 0 2] {
        if {$x < $y} {
            return -1
        }
        if {$x > $y} {
            return 1
        }
    }
    return 0
}

# Run every corner, a worker each, and write the tables
# The tables go to a staging folder first, so a failure leaves none behind.
proc ::ladder::characterise::run {corners out work workers} {
    variable ngspice
    set files [kit_files]
    set known [sections_in_kit]
    set seen {}
    foreach corner $corners {
        lassign $corner section temperature
        if {$section ni $known} {
            error "characterise: the kit has no corner $section"
        }
        if {![string is double -strict $temperature]} {
            error "characterise: temperature '$temperature' is not a number"
        }

        # Refuse a corner given twice
        # Two runs of one corner would share a folder. Temperatures are compared
        # as numbers, because 27 and 27.0 name the same corner.
        foreach {other_section other_temperature} $seen {
            if {$section eq $other_section && $temperature == $other_temperature} {
                set spellings ""
                if {$temperature ne $other_temperature} {
                    set spellings " (as $other_temperature and $temperature)"
                }
                error "characterise: the corner $section at $other_temperature C is given twice$spellings"
            }
        }
        lappend seen $section $temperature
    }

    set staging [file join $work staging]
    file delete -force $staging
    file mkdir $staging
    variable jobs [dict create]
    variable failures {}
    variable finished 0
    set waiting $corners
    set total [llength $corners]
    set started [clock milliseconds]

    while {[llength $waiting] > 0 || [dict size $jobs] > 0} {
        # Start workers up to the limit
        while {[llength $waiting] > 0 && [dict size $jobs] < $workers && [llength $failures] == 0} {
            set waiting [lassign $waiting corner]
            lassign $corner section temperature
            set folder [file join $work "${section}_${temperature}C"]
            file delete -force $folder
            file mkdir $folder
            set file [open [file join $folder deck.sp] w]
            puts $file [deck $section $temperature]
            close $file
            file copy -force [dict get $files spiceinit] [file join $folder .spiceinit]
            set command [list sh -c "cd '$folder' && PDK=ihp-sg13g2 $ngspice -b deck.sp > run.log 2>&1"]
            set pipe [open "|$command" r]
            fconfigure $pipe -blocking 0
            dict set jobs $pipe [list $section $temperature $folder]
            fileevent $pipe readable [list ::ladder::characterise::collect $pipe $staging $total]
            puts "characterise: started $section at $temperature C"
        }
        if {[llength $failures] > 0 && [dict size $jobs] == 0} {
            break
        }
        vwait ::ladder::characterise::finished
    }

    if {[llength $failures] > 0} {
        file delete -force $staging
        error [join $failures "\n"]
    }

    # Move the tables out of the staging folder
    file mkdir $out
    foreach path [lsort [glob -directory $staging *.csv]] {
        file rename -force $path [file join $out [file tail $path]]
    }
    file delete -force $staging
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "characterise: wrote %d tables to %s in %.1f s" $total $out $seconds]
}

# Finish one worker
proc ::ladder::characterise::collect {pipe staging total} {
    variable jobs
    variable failures
    variable finished
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    lassign [dict get $jobs $pipe] section temperature folder
    set status [catch {close $pipe}]
    dict unset jobs $pipe
    set where "$section at $temperature C"
    if {$status} {
        lappend failures "characterise: $where: ngspice failed, see [file join $folder run.log]"
    } elseif {[catch {
        set file [open [file join $folder run.log]]
        set log [read $file]
        close $file
        set rows [parse $log $where]
        write_table [file join $staging [table_name $section $temperature]] $section $temperature $rows
    } message]} {
        lappend failures $message
    } else {
        puts "characterise: done $where ([expr {$finished + 1}] of $total finished)"
    }
    incr finished
}

# Command line of the step
proc ::ladder::characterise::main {arguments} {
    variable sections
    variable temperatures
    variable root
    set options [list \
        {corners.arg "" "corners as section:temperature, for example mos_tt:27, default every one"} \
        [list out.arg [file join $root build tables] "folder for the tables"] \
        [list work.arg [file join $root build characterise] "folder for the runs"] \
        {jobs.arg 2 "workers, one ngspice run each"}]
    set usage "characterise ?options?"
    array set given [::cmdline::getoptions arguments $options $usage]
    if {[llength $arguments] > 0} {
        error "characterise: unknown argument $arguments"
    }
    if {![string is integer -strict $given(jobs)] || $given(jobs) < 1} {
        error "characterise: -jobs must be a whole number above zero, got $given(jobs)"
    }

    set corners {}
    if {$given(corners) eq ""} {
        foreach section $sections {
            foreach temperature $temperatures {
                lappend corners [list $section $temperature]
            }
        }
    } else {
        foreach corner [split $given(corners) ,] {
            if {![regexp {^([^:]+):(.+)$} $corner -> section temperature]} {
                error "characterise: corner '$corner' is not section:temperature"
            }
            lappend corners [list $section $temperature]
        }
    }
    run $corners $given(out) $given(work) $given(jobs)
}

package provide ladder::characterise 0.1
