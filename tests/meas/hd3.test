# Known-answer tests of meas/hd3.tcl (single-bin DFT over whole periods).
# hd3_sine.dat (tests/cases/meas/gen_cases.tcl): 200 kHz, 80 points a period, 5 periods;
# v1: 0.5 V amplitude (1 Vpp), HD2 -46 dBc, HD3 -60 dBc; v2: 0.25 V (0.5 Vpp), HD2 -70, HD3 -40.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas hd3.tcl]

set ::f0 $::cases::hd_f0
set ::sine [file join $::cases hd3_sine.dat]

proc hd_check {got amp hd2 hd3} {
    all_near [near hd3_dbc [dict get $got hd3_dbc] $hd3 0.3] \
             [near hd2_dbc [dict get $got hd2_dbc] $hd2 0.3] \
             [near_rel vpp [dict get $got vpp] [expr {2.0 * $amp}] 0.005]
}

test hd3-v1 "-60 dBc HD3 to 0.3 dB, -46 dBc HD2 to 0.3 dB, 1 Vpp to 0.5 %" -body {
    hd_check [::meas::hd3::measure $::sine $::f0 3.65e-6 4] {*}[lindex $::cases::hd_cols 0]
} -result {}

test hd3-v2-col "-col 3 reads the second signal: -40 dBc HD3, -70 dBc HD2, 0.5 Vpp" -body {
    hd_check [::meas::hd3::measure $::sine $::f0 3.65e-6 4 3] {*}[lindex $::cases::hd_cols 1]
} -result {}

test hd3-window "the answer does not depend on where the whole-period window starts" -body {
    set out {}
    foreach {t0 n} {0 1 0 5 1.2e-6 3 3.65e-6 4 9.99e-6 3} {
        lappend out [hd_check [::meas::hd3::measure $::sine $::f0 $t0 $n] {*}[lindex $::cases::hd_cols 0]]
    }
    all_near {*}$out
} -result {}

test hd3-points "the resampling grid has at least 1024 points a period" -body {
    expr {[dict get [::meas::hd3::measure $::sine $::f0 0 2] points] >= 2048}
} -result 1

test hd3-cli "CLI: hd3_dbc, hd2_dbc, vout_vpp, exit 0" -body {
    lassign [run_cli hd3 [case hd3_sine.dat] -f0 200e3 -from 3.65e-6 -periods 4] rc lines
    set v [values $lines]
    list $rc $lines [all_near [near hd3_dbc [dict get $v hd3_dbc] -60 0.3] [near hd2_dbc [dict get $v hd2_dbc] -46 0.3] \
                         [near_rel vout_vpp [dict get $v vout_vpp] 1.0 0.005]]
} -match glob -result {0 {{hd3_dbc = *} {hd2_dbc = *} {vout_vpp = *}} {}}

test hd3-cli-names "CLI: -col by name, -hd3 and -vpp rename the figures" -body {
    lassign [run_cli hd3 [case hd3_sine.dat] -f0 200e3 -from 0 -periods 5 -col v2 -hd3 h3 -vpp vpp_out] rc lines
    set v [values $lines]
    list $rc [lsort [dict keys $v]] [all_near [near h3 [dict get $v h3] -40 0.3] [near_rel vpp_out [dict get $v vpp_out] 0.5 0.005]]
} -result {0 {h3 hd2_dbc vpp_out} {}}

test hd3-cli-past-end "a window that runs past the end of the data fails" -body {
    failure [run_cli hd3 [case hd3_sine.dat] -f0 200e3 -from 3.65e-6 -periods 5]
} -match glob -result {1 1 {Error: window * runs past the data*}}

test hd3-cli-before-start "a window that starts before the data fails" -body {
    failure [run_cli hd3 [case hd3_sine.dat] -f0 200e3 -from -1e-6 -periods 2]
} -match glob -result {1 1 {Error: window * runs past the data*}}

test hd3-cli-periods "a fractional number of periods fails" -body {
    failure [run_cli hd3 [case hd3_sine.dat] -f0 200e3 -from 0 -periods 2.5]
} -match glob -result {1 1 {Error: -periods*}}

test hd3-cli-f0 "a missing -f0 fails, and so does a non-numeric one" -body {
    list [failure [run_cli hd3 [case hd3_sine.dat] -from 0 -periods 2]] \
         [failure [run_cli hd3 [case hd3_sine.dat] -f0 200k -from 0 -periods 2]]
} -match glob -result {{1 1 {Error: option -f0 is required*}} {1 1 {Error: -f0: '200k' is not a number}}}

test hd3-cli-column "a column that isn't there fails" -body {
    failure [run_cli hd3 [case hd3_sine.dat] -f0 200e3 -from 0 -periods 2 -col 4]
} -match glob -result {1 1 {Error: *column 4 isn't there*}}

bad_input_tests hd3 -f0 200e3 -from 0 -periods 1

finish
