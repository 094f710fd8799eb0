# Known-answer tests of meas/f3db.tcl (-3 dB frequency, after any peaking).
# f3db_rc.dat: 1/(1 + j f/1MHz); f3db_q2.dat: second-order lowpass, f0 1 MHz, Q 2 (6 dB peak);
# both 1 kHz to 100 MHz, 20 points a decade. Exact answers: ::cases::rc_f3db, ::cases::lp2_f3db.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas f3db.tcl]

proc f3_check {name exact {ref {}}} {
    set got [dict get [::meas::f3db::measure [file join $::cases $name.dat] $ref] f3db_hz]
    set fref [expr {$ref eq "" ? 1e3 : $ref}]
    near_rel "$name f3db" $got [$exact $fref] 0.005
}

test f3db-rc "1 MHz RC, reference at the first row: 1.000 MHz to 0.5 %" -body {
    f3_check f3db_rc ::cases::rc_f3db
} -result {}

test f3db-rc-ref "1 MHz RC, -ref 100 kHz (interpolated between rows): 1.00995 MHz to 0.5 %" -body {
    f3_check f3db_rc ::cases::rc_f3db 1e5
} -result {}

test f3db-q2 "Q = 2 lowpass: the falling edge after the 6 dB peak, 1.4845 MHz to 0.5 %" -body {
    f3_check f3db_q2 ::cases::lp2_f3db
} -result {}

test f3db-q2-ref-rising "Q = 2 lowpass, reference at 0.5 MHz on the rising side of the peak: 1.372 MHz" -body {
    f3_check f3db_q2 ::cases::lp2_f3db 5e5
} -result {}

test f3db-q2-ref-above "Q = 2 lowpass, reference at 2 MHz above the peak: 2.307 MHz, above the reference" -body {
    f3_check f3db_q2 ::cases::lp2_f3db 2e6
} -result {}

test f3db-cli "CLI: f3db_mhz, exit 0" -body {
    lassign [run_cli f3db [case f3db_q2.dat]] rc lines
    list $rc [llength $lines] [near_rel f3db_mhz [dict get [values $lines] f3db_mhz] [expr {[::cases::lp2_f3db 1e3] / 1e6}] 0.005]
} -result {0 1 {}}

test f3db-cli-name "CLI: -name and -ref" -body {
    lassign [run_cli f3db [case f3db_rc.dat] -ref 1e5 -name bq_f3db_mhz] rc lines
    list $rc [dict keys [values $lines]] [near_rel bq_f3db_mhz [dict get [values $lines] bq_f3db_mhz] [expr {[::cases::rc_f3db 1e5] / 1e6}] 0.005]
} -result {0 bq_f3db_mhz {}}

test f3db-cli-flat "a response that never falls 3 dB fails" -body {
    failure [run_cli f3db [case f3db_flat.dat]]
} -match glob -result {1 1 {Error: |H| never falls 3.0103 dB*}}

test f3db-cli-ref-outside "a reference outside the data fails" -body {
    list [failure [run_cli f3db [case f3db_rc.dat] -ref 10]] [failure [run_cli f3db [case f3db_rc.dat] -ref 1e9]]
} -match glob -result {{1 1 {Error: reference 10 Hz is outside the data*}} {1 1 {Error: reference 1e+09 Hz is outside the data*}}}

test f3db-cli-ref-garbled "a non-numeric -ref fails" -body {
    failure [run_cli f3db [case f3db_rc.dat] -ref 1MHz]
} -result {1 1 {Error: -ref: '1MHz' is not a number}}

test f3db-cli-two-columns "a file with no third column fails" -body {
    failure [run_cli f3db [case settle_exp.dat]]
} -match glob -result {1 1 {Error: *column 3 isn't there*}}

bad_input_tests f3db

finish
