# tests/meas/helpers.tcl: what the known-answer tests of meas/loop, hd3, f3db and settle share.
package require Tcl 8.6
package require tcltest 2.5
namespace import -force ::tcltest::*

set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname [file dirname $::here]]
set ::cases [file join $::root tests cases meas]
# scratch files of the tests go to a folder of their own under the system's temporary folder
set ::tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] olf_meas_tests_[pid]]
file mkdir $::tmpdir
::tcltest::configure -tmpdir $::tmpdir
proc finish {} {
    cleanupTests
    file delete -force $::tmpdir
}

# the analytic signals and their exact answers (sourcing does not write the case files)
source [file join $::cases gen_cases.tcl]

# A case file's path as a bench's post step names it, from the project root.
proc case {name} { return [file join tests cases meas $name] }

# Run `tclsh meas/NAME.tcl ARGS` from the project root. Returns {exit_code {line ...}}.
proc run_cli {name args} {
    set old [pwd]
    cd $::root
    set code [catch {exec [info nameofexecutable] [file join meas $name.tcl] {*}$args 2>@1} out opts]
    cd $old
    set rc 0
    if {$code} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $rc [split [string trimright $out \n] \n]]
}

# The CLI's `name = number` lines as a dict; any other line is kept under its own text.
proc values {lines} {
    set d [dict create]
    foreach l $lines {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)$} $l -> k v] && [string is double -strict $v]} {
            dict set d $k $v
        } else {
            dict set d $l {}
        }
    }
    return $d
}

# "" when |got - want| <= tol, else a line saying what is off.
proc near {what got want tol} {
    if {![string is double -strict $got]} { return "$what: got '$got', want $want +- $tol" }
    if {abs($got - $want) <= $tol} { return "" }
    return [format "%s: got %.6g, want %.6g +- %.3g (off by %.3g)" $what $got $want $tol [expr {$got - $want}]]
}
proc near_rel {what got want rel} { return [near $what $got $want [expr {abs($want) * $rel}]] }
proc all_near {args} {
    set out {}
    foreach a $args { if {$a ne ""} { lappend out $a } }
    return [join $out "; "]
}

# A failed CLI run in short: exit code, number of lines, first line.
proc failure {r} {
    lassign $r rc lines
    return [list $rc [llength $lines] [lindex $lines 0]]
}

# The bad-input runs every procedure must refuse: each gives exit 1 and one Error line.
# ARGS are the options that would make a good file pass.
proc bad_input_tests {name args} {
    set tmp [makeDirectory meas_$name]
    set zero [file join $tmp zero_bytes.dat]
    close [open $zero w]
    set cases [list \
        missing     [case no_such_file.dat] \
        zero-bytes  $zero \
        empty       [case empty.dat] \
        header-only [case header_only.dat] \
        one-row     [case one_row.dat] \
        garbled     [case garbled.dat] \
        short-row   [case short_row.dat]]
    foreach {tag file} $cases {
        test $name-bad-$tag "$name refuses a $tag input with exit 1 and one Error line" -body {
            failure [run_cli $name $file {*}$args]
        } -match glob -result {1 1 {Error: *}}
    }
}
