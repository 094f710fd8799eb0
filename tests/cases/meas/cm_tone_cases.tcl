# tests/cases/meas/cm_tone_cases.tcl: the known-answer records of meas/cm_tone.tcl.
#
# Sourced by tests/meas/cm_tone.test, which writes each record into its scratch folder with
# ::cmcases::write (about 0.1 MB each, so none is committed). A record is a sum of sines given by
# frequency, amplitude and phase, plus a DC level, sampled every 20 ns from 0 to 45 us (the bench's
# own step and length); every answer comes from the amplitudes given here, never from the files.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] sines.tcl]

namespace eval ::cmcases {
    variable pi [expr {acos(-1.0)}]
    variable dt 20e-9
    variable t1 45e-6
    # the tone: 0.5 V at 200 kHz (1 Vpp), as the bench sets it
    variable f0 200e3
    variable a0 0.5
}

# An amplitude DB dBc under the tone.
proc ::cmcases::dbc {db} { return [expr {$::cmcases::a0 * pow(10.0, $db / 20.0)}] }

# A record: DC + the tone + sum over LINES {f amplitude phase} of a sin(2 pi f t + phase), in the
# wrdata form (a comment line, the names, rows).
proc ::cmcases::write {path what lines {dc 0.0}} {
    variable pi; variable dt; variable t1; variable f0; variable a0
    set ws [list [expr {2.0 * $pi * $f0}]]; set as [list $a0]; set ps {0.3}
    foreach l $lines {
        lassign $l f a p
        lappend ws [expr {2.0 * $pi * $f}]; lappend as $a; lappend ps $p
    }
    return [::sines::write $path tests/cases/meas/cm_tone_cases.tcl $what $ws $as $ps $t1 $dt $dc]
}
