# tests/meas/all.tcl: runs every tests/meas/*.test in a tclsh of its own and adds up the results.
#   tclsh tests/meas/all.tcl      (from anywhere)
# Prints each file's tcltest summary (and its failures), then a closing line exactly
#   meas: N passed, N failed
# and exits 1 when any test failed or a test file did not report (a crash counts as a failure).
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    incr failed
}
foreach f $files {
    set code [catch {exec [info nameofexecutable] $f 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> nt np ns nf]} {
        incr passed $np
        incr failed $nf
        if {$nf > 0 || $code} { puts $out } else { puts [string trim [lindex [regexp -inline {[^\n]*Total[^\n]*} $out] 0]] }
    } else {
        puts $out
        puts "[file tail $f]: no tcltest summary (the file did not run to its end): counted as 1 failure"
        incr failed
    }
}
puts "meas: $passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
