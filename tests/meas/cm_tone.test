# Known-answer tests of meas/cm_tone.tcl (largest product of a tone and a common-mode tone, over whole
# periods of the common-mode tone). Records from tests/cases/meas/cm_tone_cases.tcl, written into the
# scratch folder: a 0.5 V tone at 200 kHz (1 Vpp) with products of known size on the 50 kHz grid,
# 20 ns rows over 45 us; read as the bench reads them (f0 200 kHz, fcm 50 kHz, from 5 us, 2 periods,
# bins to 1.1 MHz).
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas cm_tone.tcl]
source [file join $::cases cm_tone_cases.tcl]

set ::tmp [makeDirectory cm_tone]
proc rec {name what lines {dc 0.0}} { return [::cmcases::write [file join $::tmp $name.dat] $what $lines $dc] }
proc cmt {file {t0 5e-6} {n 2}} { return [::meas::cm_tone::measure $file 200e3 50e3 $t0 $n 1.1e6] }
proc dbc {db} { return [::cmcases::dbc $db] }

# Products of different sizes: the sideband at 250 kHz at -60 dBc, the third harmonic's sideband at
# 650 kHz at -70, the CM tone's own 50 kHz at -80; a -40 dBc line at 1.2 MHz, past the band, which
# must not be read; 10 mV of DC; and 5 uV off the grid at 75 kHz, the record's only floor (22
# off-grid bins from 25 kHz to 1.075 MHz).
set ::lines_a [list [list 250e3 [dbc -60] 0.1] [list 650e3 [dbc -70] 1.1] [list 50e3 [dbc -80] 2.0] \
                   [list 1.2e6 [dbc -40] 0.5] [list 75e3 5e-6 0.7]]
# The same with the two largest products' sizes swapped: 650 kHz now the largest.
set ::lines_b [list [list 250e3 [dbc -70] 0.1] [list 650e3 [dbc -60] 1.1] [list 50e3 [dbc -80] 2.0] \
                   [list 1.2e6 [dbc -40] 0.5] [list 75e3 5e-6 0.7]]
set ::fa [rec two_a "250 kHz at -60 dBc, 650 kHz at -70, 50 kHz at -80, 1.2 MHz at -40 (out of band), 10 mV DC" $::lines_a 0.01]
set ::fb [rec two_b "250 kHz at -70 dBc, 650 kHz at -60, 50 kHz at -80, 1.2 MHz at -40 (out of band), 10 mV DC" $::lines_b 0.01]
set ::floor_want [expr {20.0 * log10(5e-6 / sqrt(22.0) / 0.5)}]

test cm-tone-a "the largest product: -60 dBc at 250 kHz to 0.05 dB; the tone 1 Vpp to 0.1 %; the floor from the one off-grid line" -body {
    set r [cmt $::fa]
    list [all_near [near prod_dbc [dict get $r prod_dbc] -60.0 0.05] [near_rel vpp [dict get $r vpp] 1.0 0.001] \
              [near floor_dbc [dict get $r floor_dbc] $::floor_want 0.1]] [dict get $r prod_hz]
} -result {{} 250000.0}

test cm-tone-b "sizes swapped: -60 dBc now at 650 kHz" -body {
    set r [cmt $::fb]
    list [near prod_dbc [dict get $r prod_dbc] -60.0 0.05] [dict get $r prod_hz]
} -result {{} 650000.0}

test cm-tone-bins "each bin read at its own size: 50 kHz -80, 650 kHz -70 dBc (a); 21 product bins and the tone's, none past 1.1 MHz" -body {
    set r [cmt $::fa]
    set b [dict get $r bins]
    list [all_near [near k1 [expr {20.0 * log10([dict get $b 1] / 0.5)}] -80.0 0.1] \
              [near k13 [expr {20.0 * log10([dict get $b 13] / 0.5)}] -70.0 0.05]] \
         [dict size $b] [lindex [lsort -integer [dict keys $b]] end]
} -result {{} 22 22}

test cm-tone-edges "a product at 1.1 MHz (the band's last bin) and one at 50 kHz (200 - 3 x 50) are each read as the largest" -body {
    set f1 [rec edge_hi "1.1 MHz at -50 dBc" [list [list 1.1e6 [dbc -50] 0.2] [list 250e3 [dbc -60] 0.1]]]
    set f2 [rec edge_lo "50 kHz at -45 dBc" [list [list 50e3 [dbc -45] 0.2] [list 250e3 [dbc -60] 0.1]]]
    set r1 [cmt $f1]; set r2 [cmt $f2]
    list [all_near [near hi [dict get $r1 prod_dbc] -50.0 0.05] [near lo [dict get $r2 prod_dbc] -45.0 0.05]] \
         [dict get $r1 prod_hz] [dict get $r2 prod_hz]
} -result {{} 1100000.0 50000.0}

test cm-tone-window "the answer does not depend on where the whole-period window starts" -body {
    set out {}
    foreach {t0 n} {0 2 2.5e-6 2 3.3e-6 2 0 2} {
        lappend out [near "prod_dbc from $t0" [dict get [cmt $::fa $t0 $n] prod_dbc] -60.0 0.05]
    }
    all_near {*}$out
} -result {}

# ---- the CLI, and what it must refuse
set ::opts {-f0 200e3 -fcm 50e3 -from 5e-6 -periods 2 -fmax 1.1e6}

test cm-tone-cli "CLI: prod_dbc, prod_khz, vout_vpp, floor_dbc; exit 0" -body {
    lassign [run_cli cm_tone $::fb {*}$::opts] rc lines
    set v [values $lines]
    list $rc [lsort [dict keys $v]] [all_near [near prod_dbc [dict get $v prod_dbc] -60.0 0.05] \
                                          [near prod_khz [dict get $v prod_khz] 650 1e-6] \
                                          [near_rel vout_vpp [dict get $v vout_vpp] 1.0 0.001]]
} -result {0 {floor_dbc prod_dbc prod_khz vout_vpp} {}}

test cm-tone-cli-past-end "a window that runs past the data fails" -body {
    failure [run_cli cm_tone $::fa -f0 200e3 -fcm 50e3 -from 6e-6 -periods 2 -fmax 1.1e6]
} -match glob -result {1 1 {Error: window * runs past the data*}}

test cm-tone-cli-one-period "one period leaves no off-grid bin for the floor: fails" -body {
    failure [run_cli cm_tone $::fa -f0 200e3 -fcm 50e3 -from 5e-6 -periods 1 -fmax 1.1e6]
} -match glob -result {1 1 {Error: -periods must be a whole number of at least 2*}}

test cm-tone-cli-off-grid "a tone that is not a whole multiple of the CM tone fails" -body {
    failure [run_cli cm_tone $::fa -f0 210e3 -fcm 50e3 -from 5e-6 -periods 2 -fmax 1.1e6]
} -match glob -result {1 1 {Error: -f0 210000.0 is not a whole multiple*}}

test cm-tone-cli-missing-option "a missing -fcm fails, and so does a non-numeric -fmax" -body {
    list [failure [run_cli cm_tone $::fa -f0 200e3 -from 5e-6 -periods 2 -fmax 1.1e6]] \
         [failure [run_cli cm_tone $::fa -f0 200e3 -fcm 50e3 -from 5e-6 -periods 2 -fmax 1.1M]]
} -match glob -result {{1 1 {Error: option -fcm is required*}} {1 1 {Error: -fmax: '1.1M' is not a number}}}

test cm-tone-no-tone "a record of zeros (no tone) fails rather than read a ratio" -body {
    set f [file join $::tmp zeros.dat]
    set ch [open $f w]; puts $ch "time vout"
    for {set i 0} {$i <= 2250} {incr i} { puts $ch "[expr {$i * 2e-8}] 0.0" }
    close $ch
    failure [run_cli cm_tone $f {*}$::opts]
} -match glob -result {1 1 {Error: no tone at *}}

bad_input_tests cm_tone {*}$::opts

finish
