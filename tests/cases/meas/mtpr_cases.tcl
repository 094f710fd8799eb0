# tests/cases/meas/mtpr_cases.tcl: the known-answer multitone records of model/mtpr.tcl.
#
# Sourced by tests/meas/mtpr.test, which writes each record into its scratch folder with
# ::mtcases::write (they are about 0.3 MB each, so none is committed). Every answer comes from the
# formulas here (tone amplitudes as given, a cubic's products by convolving the line spectrum),
# never from the sampled files.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] sines.tcl]

namespace eval ::mtcases {
    variable pi [expr {acos(-1.0)}]
    variable grid 34.5e3
    variable kmin 4
    variable kmax 32
    variable hole 18
    variable dt 10e-9
}

# Fixed phases (radians) for tone k, spread over the circle without a generator.
proc ::mtcases::phase {k} { return [expr {fmod(0.7 * $k * $k + 0.3 * $k, 2.0 * $::mtcases::pi)}] }

# The tones k = kmin..kmax except the hole, each amplitude from the command prefix AMP (called with k).
proc ::mtcases::tones {amp} {
    variable kmin; variable kmax; variable hole
    set out {}
    for {set k $kmin} {$k <= $kmax} {incr k} {
        if {$k == $hole} continue
        lappend out $k [{*}$amp $k]
    }
    return $out
}

# A record: sum over LINES {k amplitude ?phase?} of a sin(2 pi k grid t + phase), then y + c3 y^3,
# sampled every dt from 0 to T1, written in the wrdata form (a comment line, the names, rows).
proc ::mtcases::write {path what lines {c3 0.0} {t1 60e-6}} {
    variable pi; variable grid; variable dt
    set ws {}; set as {}; set ps {}
    foreach l $lines {
        lassign $l k a p
        if {$p eq ""} { set p [phase $k] }
        lappend ws [expr {2.0 * $pi * $k * $grid}]; lappend as $a; lappend ps $p
    }
    return [::sines::write $path tests/cases/meas/mtpr_cases.tcl $what $ws $as $ps $t1 $dt 0.0 $c3]
}

# Mean power of tone amplitudes A over the power of H: the ratio in dB.
proc ::mtcases::ratio_db {amps h} {
    set s 0.0
    foreach a $amps { set s [expr {$s + $a * $a}] }
    return [expr {10.0 * log10($s / [llength $amps] / ($h * $h))}]
}

# The line spectrum of y + c3 y^3 for y = sum a_k sin(w_k t + p_k): dict k -> amplitude, for every
# k >= 1 it reaches. y's phasors: Y(+k) = a e^(j p) / (2j), Y(-k) = conj; y^3's is Y*Y*Y.
proc ::mtcases::cubic_lines {lines c3} {
    set y [dict create]
    foreach l $lines {
        lassign $l k a p
        if {$p eq ""} { set p [phase $k] }
        # a e^(jp) / (2j) = (a/2) (sin p, -cos p)
        dict set y $k [list [expr {0.5 * $a * sin($p)}] [expr {-0.5 * $a * cos($p)}]]
        dict set y [expr {-$k}] [list [expr {0.5 * $a * sin($p)}] [expr {0.5 * $a * cos($p)}]]
    }
    set y2 [dict create]
    dict for {k1 v1} $y {
        dict for {k2 v2} $y {
            lassign $v1 r1 i1; lassign $v2 r2 i2
            set k [expr {$k1 + $k2}]
            set old [expr {[dict exists $y2 $k] ? [dict get $y2 $k] : {0.0 0.0}}]
            lassign $old ro io
            dict set y2 $k [list [expr {$ro + $r1 * $r2 - $i1 * $i2}] [expr {$io + $r1 * $i2 + $i1 * $r2}]]
        }
    }
    set z [dict create]
    dict for {k1 v1} $y2 {
        dict for {k2 v2} $y {
            set k [expr {$k1 + $k2}]
            if {$k < 1} continue
            lassign $v1 r1 i1; lassign $v2 r2 i2
            set old [expr {[dict exists $z $k] ? [dict get $z $k] : {0.0 0.0}}]
            lassign $old ro io
            dict set z $k [list [expr {$ro + $r1 * $r2 - $i1 * $i2}] [expr {$io + $r1 * $i2 + $i1 * $r2}]]
        }
    }
    set out [dict create]
    set ks [lsort -integer -unique [concat [lsearch -all -inline -regexp [dict keys $y] {^[0-9]}] [dict keys $z]]]
    foreach k $ks {
        lassign [expr {[dict exists $y $k] ? [dict get $y $k] : {0.0 0.0}}] yr yi
        lassign [expr {[dict exists $z $k] ? [dict get $z $k] : {0.0 0.0}}] zr zi
        dict set out $k [expr {2.0 * hypot($yr + $c3 * $zr, $yi + $c3 * $zi)}]
    }
    return $out
}
