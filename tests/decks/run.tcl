# tests/decks/run.tcl: runs each plain deck in tests/decks/ as a user would, with no simulator flags.
#   tclsh tests/decks/run.tcl        (from the project root, after `make netlists`)
# In each deck, @PDK_ROOT@ and @ROOT@ become the kit's root and the project's; each '* expect NAME
# LOW HIGH' line names a figure that the deck must print as 'NAME = VALUE' within [LOW, HIGH].
# A deck fails on a non-zero exit, on any error, fatal or aborted line in ngspice's output, on a
# missing figure and on a figure out of its range. Prints one line a deck, then
#   decks: N passed, N failed
# and exits 1 when any failed.
package require Tcl 8.6

set root [pwd]
if {![info exists ::env(PDK_ROOT)]} { puts "Error: PDK_ROOT is not set"; exit 1 }
set scratch [file join $root build tests decks]
file mkdir $scratch
set passed 0
set failed 0
set decks [lsort [glob -nocomplain -directory [file join $root tests decks] *.sp]]
if {![llength $decks]} { puts "Error: no decks in tests/decks"; exit 1 }
foreach deck $decks {
    set name [file tail $deck]
    set text [read [set f [open $deck r]]][close $f]
    set expect {}
    foreach line [split $text \n] {
        if {[regexp {^\*\s*expect\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> n lo hi]} { lappend expect $n $lo $hi }
    }
    set run [file join $scratch $name]
    set f [open $run w]
    puts $f [string map [list @PDK_ROOT@ $::env(PDK_ROOT) @ROOT@ $root] $text]
    close $f
    set code [catch {exec ngspice -b $run 2>@1} out]
    set why {}
    if {$code} { lappend why "ngspice exited with an error" }
    foreach line [split $out \n] {
        if {[regexp -nocase {^\s*(error|fatal)|aborted|could not find a valid modelname} $line]} { lappend why [string trim $line] }
    }
    if {![llength $expect]} { lappend why "the deck has no expect line" }
    foreach {n lo hi} $expect {
        if {![regexp -line "^\\s*$n\\s*=\\s*(\\S+)" $out -> v] || ![string is double -strict $v]} {
            lappend why "$n was not printed"
        } elseif {$v < $lo || $v > $hi} {
            lappend why "$n = $v, outside \[$lo, $hi\]"
        } else {
            append ok " $n=$v"
        }
    }
    if {[llength $why]} {
        incr failed
        puts "FAIL $name: [join $why {; }]"
    } else {
        incr passed
        puts "pass $name:[expr {[info exists ok] ? $ok : {}}]"
    }
    unset -nocomplain ok
}
puts "decks: $passed passed, $failed failed"
exit [expr {$failed > 0}]
