# Known-answer tests of meas/loop.tcl (phase margin, ugf, gain margin).
# Answers: tests/cases/meas/gen_cases.tcl's formulas, solved by bisection (::cases::loop_answer).
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas loop.tcl]

proc loop_check {name} {
    set got [::meas::loop::measure [file join $::cases $name.dat]]
    set want [::cases::loop_answer $name]
    set out [list [near pm [dict get $got pm] [dict get $want pm] 0.5] \
                 [near_rel ugf [dict get $got ugf_hz] [dict get $want ugf_hz] 0.005] \
                 [near crossings [llength [dict get $got crossings]] [llength [dict get $want crossings]] 0]]
    if {[dict exists $want gm_db]} {
        lappend out [near gm_db [expr {[dict exists $got gm_db] ? [dict get $got gm_db] : "none"}] [dict get $want gm_db] 0.3]
    } else {
        lappend out [expr {[dict exists $got gm_db] ? "gm_db found where the phase stays above -180" : ""}]
    }
    return [all_near {*}$out]
}

test loop-2pole "two-pole loop: PM to 0.5 deg, ugf to 0.5 %, no gain margin" -body {
    loop_check loop_2pole
} -result {}

test loop-3pole "three-pole loop: PM to 0.5 deg, GM to 0.3 dB where the unwrapped phase passes -180" -body {
    loop_check loop_3pole
} -result {}

test loop-multi-worst-first "three unity crossings, the worst PM at the first: reports that one" -body {
    loop_check loop_multi_a
} -result {}

test loop-multi-worst-last "three unity crossings, the worst PM at the last: reports that one" -body {
    loop_check loop_multi_b
} -result {}

test loop-multi-each "every crossing's PM and frequency, in both orders" -body {
    set out {}
    foreach name {loop_multi_a loop_multi_b} {
        set got [dict get [::meas::loop::measure [file join $::cases $name.dat]] crossings]
        set want [dict get [::cases::loop_answer $name] crossings]
        foreach g $got w $want {
            lappend out [near_rel "$name f" [lindex $g 0] [lindex $w 0] 0.005] [near "$name pm" [lindex $g 2] [lindex $w 1] 0.5]
        }
    }
    all_near {*}$out
} -result {}

test loop-sign "a return ratio of the wrong sign (positive feedback at DC) is not read as a good margin" -body {
    # T -> -T: the phase starts at 180 deg, so PM = 180 + phase comes out above 180
    set d [::meas::read_wrdata [file join $::cases loop_2pole.dat]]
    set re {}; set im {}
    foreach r [::meas::column $d 2] i [::meas::column $d 3] { lappend re [expr {-$r}]; lappend im [expr {-$i}] }
    set r [::meas::loop::analyse [::meas::column $d 1] $re $im]
    expr {[dict get $r pm] > 180.0}
} -result 1

test loop-cli-2pole "CLI: pm, ugf_mhz and the gm_note line, exit 0" -body {
    lassign [run_cli loop [case loop_2pole.dat]] rc lines
    set v [values $lines]
    set w [::cases::loop_answer loop_2pole]
    list $rc [llength $lines] [lindex $lines 2] \
        [all_near [near pm [dict get $v pm] [dict get $w pm] 0.5] \
                  [near_rel ugf_mhz [dict get $v ugf_mhz] [expr {[dict get $w ugf_hz] / 1e6}] 0.005]]
} -result {0 3 {gm_note: phase stays above -180 deg up to 1e+09 Hz} {}}

test loop-cli-names "CLI: -pm, -ugf and -gm rename the figures; gm_db printed for the three-pole loop" -body {
    lassign [run_cli loop [case loop_3pole.dat] -pm pm_dm -ugf ugf_dm -gm gm_dm] rc lines
    set v [values $lines]
    set w [::cases::loop_answer loop_3pole]
    list $rc [lsort [dict keys $v]] \
        [all_near [near pm_dm [dict get $v pm_dm] [dict get $w pm] 0.5] \
                  [near gm_dm [dict get $v gm_dm] [dict get $w gm_db] 0.3]]
} -result {0 {gm_dm pm_dm ugf_dm} {}}

test loop-cli-nocross "|T| that never crosses 1 fails" -body {
    failure [run_cli loop [case loop_nocross.dat]]
} -match glob -result {1 1 {Error: |T| never crosses 1*}}

test loop-cli-two-columns "a file with no third column fails" -body {
    failure [run_cli loop [case settle_exp.dat]]
} -match glob -result {1 1 {Error: *column 3 isn't there*}}

test loop-cli-unknown-option "an unknown option fails" -body {
    failure [run_cli loop [case loop_2pole.dat] -phase x]
} -match glob -result {1 1 {Error: unknown option -phase*}}

test loop-cli-no-value "an option without its value fails" -body {
    failure [run_cli loop [case loop_2pole.dat] -pm]
} -match glob -result {1 1 {Error: option -pm needs a value*}}

test loop-cli-decreasing "frequencies out of order fail" -body {
    set f [makeFile "# a test file\nfrequency T T\n 1e6 1.0 -1.0\n 1e5 10.0 -1.0\n 1e7 0.1 -1.0\n" decreasing.dat]
    failure [run_cli loop $f]
} -match glob -result {1 1 {Error: frequency is not increasing*}}

bad_input_tests loop

finish
