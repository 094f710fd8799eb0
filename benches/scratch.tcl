# benches/scratch.tcl: what the scripts that write scratch configurations share (benches/crossings.tcl,
# benches/records_run.tcl, doc/curves/curves.tcl): a file's text in and out, and a TOML file as blocks.
#   source benches/scratch.tcl; namespace import ::scratch::*
package require Tcl 8.6

namespace eval ::scratch {
    namespace export slurp spit blocks
}

proc ::scratch::slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
proc ::scratch::spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

# A TOML file as blocks: the top-level lines, then one block for each [table] or [[table]] line.
proc ::scratch::blocks {text} {
    set list {}; set cur {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*\[} $line]} { lappend list $cur; set cur {} }
        lappend cur $line
    }
    return [lappend list $cur]
}
