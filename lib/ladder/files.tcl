# Files written whole

namespace eval ::ladder::files {
    namespace export write_all write_text reason
}

# Write each path's text under a temporary name, then move them all into place
# A step calls this once its work is done, so that a run that fails leaves
# none of its outputs behind and make does not take a half-made target as built.
proc ::ladder::files::write_all {written} {
    set temporaries {}
    foreach {path text} $written {
        set temporary $path.part
        if {[catch {
            file mkdir [file dirname $path]
            set file [open $temporary w]
            puts -nonewline $file $text
            close $file
        } message]} {
            catch {file delete $temporary}
            foreach {name target} $temporaries {
                catch {file delete $name}
            }
            error "files: cannot write $path, $message"
        }
        lappend temporaries $temporary $path
    }
    foreach {temporary path} $temporaries {
        file rename -force $temporary $path
    }
}

# Write one file through a temporary name
proc ::ladder::files::write_text {path text} {
    write_all [list $path $text]
}

# Lines of a failed tool's log that say why, or its last lines
proc ::ladder::files::reason {path {count 12}} {
    if {[catch {open $path} file]} {
        return "(no log at $path)"
    }
    set lines [split [string trimright [read $file]] "\n"]
    close $file
    set found {}
    foreach line $lines {
        if {[regexp -nocase {error|fatal|cannot|can't|no such|not found|abort|failed} $line] && $line ni $found} {
            lappend found $line
        }
    }
    if {$found eq ""} {
        set found [lrange $lines end-[expr {$count - 1}] end]
    }
    return [join [lrange $found 0 [expr {$count - 1}]] "\n"]
}

package provide ladder::files 0.1
