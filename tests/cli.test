# Tests of the command line

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require sha256
package require ladder::schematic
package require ladder::check
package require ladder::xschem

set friar [file join $root bin friar-ladder]
set sizes_path [file join $root build size dist_amp.tcl]
set steps {characterise size check predict schematic}
set cells {bias gain_cell dist_amp}

# Read a file whole
proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Write a file whole
proc spill {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# Run the command in a folder, giving its exit code, output and errors
proc run {folder args} {
    global friar
    set output [file join [temporaryDirectory] output.txt]
    set errors [file join [temporaryDirectory] errors.txt]
    set here [pwd]
    cd $folder
    try {
        set code 0
        if {[catch {exec tclsh $friar {*}$args > $output 2> $errors} message options]} {
            set errorcode [dict get $options -errorcode]
            if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
                error "cannot run friar-ladder: $message"
            }
            set code [lindex $errorcode 2]
        }
    } finally {
        cd $here
    }
    return [list $code [slurp $output] [slurp $errors]]
}

# List the files under a folder, relative to it
proc files_under {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder * .*] {
        set name [file tail $path]
        if {$name in {. ..}} {
            continue
        }
        if {[file isdirectory $path]} {
            foreach inner [files_under $path] {
                lappend found [file join $name $inner]
            }
        } else {
            lappend found $name
        }
    }
    return [lsort $found]
}

# Make an empty folder under the scratch
proc fresh {name} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Tell whether a text lists every step on a line of its own with what it does
proc lists_steps {text} {
    global steps
    foreach step $steps {
        if {![regexp -line "^  $step +\[a-z\]\\S* \\S" $text]} {
            return "no line for $step"
        }
    }
    return ok
}

set caller [fresh caller]

# Help of the command

foreach {name form} {dash -help double --help word help} {
    test top-help-$name "friar-ladder $form lists the steps on the output and exits 0" -body {
        lassign [run $caller $form] code output errors
        list $code [lists_steps $output] $errors
    } -result {0 ok {}}
}

test top-none {friar-ladder with no step lists the steps on the errors and exits 2} -body {
    lassign [run $caller -help] - help
    lassign [run $caller] code output errors
    list $code $output [string equal $errors $help]
} -result {2 {} 1}

test top-unknown {an unknown step is named as unknown, the steps are listed and the exit is 2} -body {
    lassign [run $caller nokit] code output errors
    list $code $output [lindex [split $errors "\n"] 0] [lists_steps $errors]
} -result {2 {} {friar-ladder: unknown step nokit} ok}

# Help of each step

foreach step $steps {
    test help-$step "$step -help prints the options with the program named once and exits 0" -body {
        lassign [run $caller $step -help] code output errors
        list $code [regexp -all {friar-ladder} $output] [string match "friar-ladder $step *" $output] \
            [regexp -line {^ -help +Print this message$} $output] $errors
    } -result {0 1 1 1 {}}

    test double-help-$step "$step --help prints the same as -help and exits 0" -body {
        lassign [run $caller $step -help] - help
        lassign [run $caller $step --help] code output errors
        list $code [string equal $output $help] $errors
    } -result {0 1 {}}
}

test unknown-option {an unknown option exits 2 and names it} -body {
    lassign [run $caller size -bogus] code output errors
    list $code $output [string match "*unknown option in '-bogus'*" $errors]
} -result {2 {} 1}

test schematic-help-cells {schematic -help gives every cell its files under -out, and the project root as -out} -body {
    set output [lindex [run $caller schematic -help] 1]
    set found {}
    foreach cell $cells {
        lappend found [regexp -line "^  $cell +[join [::ladder::schematic::paths $cell] {, }]$" $output]
    }
    lappend found [regexp -line "^ -out value +folder of views <[file normalize $root]>$" $output]
} -result {1 1 1 1}

# The schematic step refuses before writing

test no-cell {schematic without -cell lists the cells, exits 2 and leaves xschem/bias.sch as it was} -body {
    set committed [file join $root xschem bias.sch]
    set before [list [::sha2::sha256 -hex -file $committed] [file mtime $committed] [files_under [file join $root xschem]]]
    lassign [run $root schematic] code output errors
    set after [list [::sha2::sha256 -hex -file $committed] [file mtime $committed] [files_under [file join $root xschem]]]
    list $code $output $errors [string equal $before $after]
} -result {2 {} {schematic: -cell is required, one of bias, gain_cell, enable_driver, dist_amp
} 1}

test no-cell-elsewhere {schematic without -cell from another folder writes nothing there} -body {
    lassign [run $caller schematic -sizes $sizes_path] code
    list $code [files_under $caller]
} -result {2 {}}

test unknown-cell {an unknown cell lists the cells, exits 2 and writes nothing} -body {
    set views [file join [temporaryDirectory] unknown]
    lassign [run $caller schematic -cell nokit -out $views] code output errors
    list $code $errors [file exists $views] [files_under $caller]
} -result {2 {schematic: no cell nokit, only bias, gain_cell, enable_driver, dist_amp
} 0 {}}

test unknown-argument {a stray argument exits 2 and writes nothing} -body {
    set views [file join [temporaryDirectory] stray]
    lassign [run $caller schematic -cell bias -out $views extra] code output errors
    list $code $errors [file exists $views]
} -result {2 {schematic: unknown argument extra
} 0}

test missing-sizes {a sizes file that is not there fails and writes nothing} -body {
    set views [file join [temporaryDirectory] missing]
    set absent [file join [temporaryDirectory] nokit.tcl]
    lassign [run $caller schematic -cell bias -sizes $absent -out $views] code output errors
    list $code $errors [file exists $views]
} -result [list 1 "check: [file join [temporaryDirectory] nokit.tcl] cannot be read\n" 0]

test garbled-sizes {a sizes file that is not a dictionary fails and writes nothing} -body {
    set views [file join [temporaryDirectory] garbled]
    set garbled [file join [temporaryDirectory] garbled.tcl]
    spill $garbled "# Sizes cut short\nspec \{stages 4\n"
    lassign [run $caller schematic -cell bias -sizes $garbled -out $views] code output errors
    list $code [string match "*is not a dictionary of sizes*" $errors] [file exists $views]
} -result {1 1 0}

test sizes-without-m1 {sizes that the gain cell cannot be drawn from fail and write nothing} -body {
    set views [file join [temporaryDirectory] without_m1]
    set changed [file join [temporaryDirectory] without_m1.tcl]
    spill $changed [dict remove [::ladder::check::read_sizes $sizes_path] m1]
    lassign [run $caller schematic -cell gain_cell -sizes $changed -out $views] code output errors
    list $code $errors [file exists $views]
} -result {1 {gaincell: the sizes hold no m1
} 0}

test failed-write {a write that fails part way leaves none of the cell's files} -body {
    # Put a plain file where the coupling cards' folder goes
    set views [fresh blocked]
    spill [file join $views models] "in the way\n"
    lassign [run $caller schematic -cell dist_amp -sizes $sizes_path -out $views] code output errors
    list $code [string match "files: cannot write*dist_amp_k.spice*" $errors] [files_under $views]
} -result {1 1 models}

# The schematic step writes under -out

test out-folder {dist_amp run from another folder writes exactly its files under -out and none in the caller's folder} -body {
    set views [file join [temporaryDirectory] views]
    lassign [run $caller schematic -cell dist_amp -out $views] code output errors
    list $code $errors [string equal [files_under $views] [lsort [::ladder::schematic::paths dist_amp]]] [files_under $caller]
} -result {0 {} 1 {}}

test out-texts {the files under -out are the cell's views as the tool makes them} -body {
    set views [::ladder::schematic::views dist_amp [::ladder::check::read_sizes $sizes_path]]
    set folder [file join [temporaryDirectory] views]
    set wanted [dict create xschem/dist_amp.sch [dict get $views schematic] \
        xschem/dist_amp.sym [::ladder::xschem::symbol dist_amp [dict get $views ports]]]
    set wanted [dict merge $wanted [dict get $views files]]
    set differ {}
    dict for {path text} $wanted {
        if {[slurp [file join $folder $path]] ne "$text\n"} {
            lappend differ $path
        }
    }
    set differ
} -result {}

test out-reported {the step names every file it wrote} -body {
    set views [file join [temporaryDirectory] reported]
    lassign [run $caller schematic -cell bias -sizes $sizes_path -out $views] code output
    set named {}
    foreach line [split [string trim $output] "\n"] {
        if {[regexp {^schematic: wrote (.+)$} $line -> path]} {
            lappend named $path
        }
    }
    list $code [string equal $named [lmap path [::ladder::schematic::paths bias] {file join $views $path}]] [files_under $caller]
} -result {0 1 {}}


# Default paths from another folder

test defaults-at-root {size, check, predict and characterise give every default path under the project root} -body {
    set top [file normalize $root]
    set found {}
    foreach {step option path} [list \
            size spec spec/dist_amp.spec size tables tables size records tables/bias/bias_dc.csv \
            size out build/size/dist_amp.tcl check sizes build/size/dist_amp.tcl \
            predict sizes build/size/dist_amp.tcl predict tables tables predict out build/predict \
            characterise out build/tables characterise work build/characterise] {
        set output [lindex [run $caller $step -help] 1]
        if {![regexp -line "^ -$option value +.* <[file join $top $path]>\$" $output]} {
            lappend found "$step -$option"
        }
    }
    set found
} -result {}

test check-elsewhere {check run from another folder reads the project's sizes and writes nothing there} -body {
    lassign [run $caller check -invariants z0,phase,fc] code output errors
    list $code [regexp -all -line {^PASS } $output] $errors [files_under $caller]
} -result {0 3 {} {}}

test predict-elsewhere {predict run from another folder reads the project's sizes and tables} -body {
    set out [file join [temporaryDirectory] predicted]
    lassign [run $caller predict -corner tt -out $out] code output errors
    list $code $errors [file exists [file join $out tt_s21.csv]] [files_under $caller]
} -result {0 {} 1 {}}

test size-elsewhere {size run from another folder reads the project's specification and records} -body {
    # Stop the sizing at its first table, after the records are read
    set out [file join [temporaryDirectory] sized dist_amp.tcl]
    set empty [fresh no_tables]
    lassign [run $caller size -tables $empty -out $out] code output errors
    list $code [string match "size: bias DC records of 4 stages, *, from [file join $root tables bias bias_dc.csv]" [string trim $output]] \
        [string match "tables: *no_tables* is missing*" $errors] [file exists $out] [files_under $caller]
} -result {1 1 1 0 {}}

test characterise-elsewhere {characterise run from another folder refuses an unknown corner and writes nothing there} -body {
    lassign [run $caller characterise -corners nokit:27] code output errors
    list $code $errors [files_under $caller]
} -result {1 {characterise: the kit has no corner nokit
} {}}

finish
