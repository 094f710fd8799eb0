# Known-answer tests of meas/settle.tcl (last entry into a band after T0, worst of the columns).
# Steps at 1 us, 50 ns rows (tests/cases/meas/gen_cases.tcl): slow 1 - exp(-t'/1us) to 1.0,
# fast 0.5 (1 - exp(-t'/0.4us)); settle_ring.dat: 1 - exp(-t'/1us) cos(2 pi 1MHz t'), 20 ns rows.
# settle_kick.dat: the slow step with a jump of +1.0 after 10 us (-to windows).
# Exact answers: ::cases::exp_settle (tau ln(amp/tol)) and ::cases::ring_settle (last root).
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas settle.tcl]

set ::t0 0.5e-6
set ::slow_us [expr {[::cases::exp_settle 1e-6 1.0 0.02 $::t0] * 1e6}]
# fast, TARGET final (its last row) and 5 %: exp(-t'/tau) = 1 - (final - tol)/0.5
set ::fast_final [::cases::step_exp 12e-6 0.4e-6 0.5]
set ::fast_us [expr {(1e-6 - 0.4e-6 * log(1.0 - ($::fast_final * 0.95) / 0.5) - $::t0) * 1e6}]

proc settle_us {file args} {
    expr {[dict get [::meas::settle::measure [file join $::cases $file] $::t0 $args] t_s] * 1e6}
}

test settle-exp "exponential step into 1.0 +- 0.02: tau ln 50 after the step, to 0.01 us" -body {
    near settle_us [settle_us settle_exp.dat {2 1.0 0.02}] $::slow_us 0.01
} -result {}

test settle-exp-final "TARGET final and a relative tolerance (2 %)" -body {
    set fin [::cases::step_exp 12e-6 1e-6 1.0]
    set want [expr {(1e-6 - 1e-6 * log(1.0 - $fin * 0.98) - $::t0) * 1e6}]
    near settle_us [settle_us settle_exp.dat {v final 2%}] $want 0.01
} -result {}

test settle-fast-alone "the fast column alone settles at its own time" -body {
    near settle_us [settle_us settle_two.dat {fast final 5%}] $::fast_us 0.01
} -result {}

test settle-slow-first "two columns, the slower first (file and bands): the slower one's time" -body {
    near settle_us [settle_us settle_two.dat {slow 1.0 0.02} {fast final 5%}] $::slow_us 0.01
} -result {}

test settle-slow-second-band "two columns, the slower band second" -body {
    near settle_us [settle_us settle_two.dat {fast final 5%} {slow 1.0 0.02}] $::slow_us 0.01
} -result {}

test settle-slow-second-column "two columns, the slower in the file's second data column, by number, both band orders" -body {
    all_near [near a [settle_us settle_two_swapped.dat {2 final 5%} {3 1.0 0.02}] $::slow_us 0.01] \
             [near b [settle_us settle_two_swapped.dat {3 1.0 0.02} {2 final 5%}] $::slow_us 0.01]
} -result {}

test settle-ring "damped ringing: the last exit from 1 +- 0.05, not the first entry, to 0.01 us" -body {
    near settle_us [settle_us settle_ring.dat {2 1.0 0.05}] [expr {[::cases::ring_settle 0.05 $::t0] * 1e6}] 0.01
} -result {}

test settle-never-leaves "a column inside its band from T0 on gives 0" -body {
    dict get [::meas::settle::measure [file join $::cases settle_exp.dat] 8e-6 {{2 1.0 0.02}}] t_s
} -result 0.0

test settle-cli "CLI: the figure in microseconds, exit 0, braces given as one word or split by the shell" -body {
    lassign [run_cli settle [case settle_two.dat] -t0 0.5e-6 -name t_start_us -band {fast final 5%} -band "{slow" 1.0 "0.02}"] rc lines
    list $rc [llength $lines] [near t_start_us [dict get [values $lines] t_start_us] $::slow_us 0.01]
} -result {0 1 {}}

test settle-cli-zero "CLI: prints 0 when nothing leaves its band" -body {
    run_cli settle [case settle_exp.dat] -t0 8e-6 -name ts -band {2 1.0 0.02}
} -result {0 {{ts = 0}}}

test settle-cli-never "a column that ends outside its band fails ('never settles')" -body {
    failure [run_cli settle [case settle_two.dat] -t0 0.5e-6 -name ts -band {slow 1.0 0.02} -band {fast 1.0 0.02}]
} -match glob -result {1 1 {Error: column fast never settles*}}

test settle-cli-t0-outside "T0 outside the data fails" -body {
    list [failure [run_cli settle [case settle_exp.dat] -t0 -1e-6 -name ts -band {2 1.0 0.02}]] \
         [failure [run_cli settle [case settle_exp.dat] -t0 20e-6 -name ts -band {2 1.0 0.02}]]
} -match glob -result {{1 1 {Error: t0 * is outside the data*}} {1 1 {Error: t0 * is outside the data*}}}

test settle-cli-column "a column that isn't there fails, by number and by name" -body {
    list [failure [run_cli settle [case settle_exp.dat] -t0 0 -name ts -band {5 final 5%}]] \
         [failure [run_cli settle [case settle_exp.dat] -t0 0 -name ts -band {vout final 5%}]]
} -match glob -result {{1 1 {Error: *column 5 isn't there*}} {1 1 {Error: *no column named 'vout'*}}}

test settle-cli-band "a malformed band fails: two words, a non-numeric tolerance, a zero tolerance" -body {
    list [failure [run_cli settle [case settle_exp.dat] -t0 0 -name ts -band {2 final}]] \
         [failure [run_cli settle [case settle_exp.dat] -t0 0 -name ts -band {2 final abc}]] \
         [failure [run_cli settle [case settle_exp.dat] -t0 0 -name ts -band {2 1.0 0}]]
} -match glob -result {{1 1 {Error: -band*three words*}} {1 1 {Error: *tolerance: 'abc' is not a number}} {1 1 {Error: *tolerance must be positive*}}}

test settle-cli-required "-t0, -name and -band are required" -body {
    list [failure [run_cli settle [case settle_exp.dat] -name ts -band {2 1.0 0.02}]] \
         [failure [run_cli settle [case settle_exp.dat] -t0 0 -band {2 1.0 0.02}]] \
         [failure [run_cli settle [case settle_exp.dat] -t0 0 -name ts]]
} -match glob -result {{1 1 {Error: option -t0 is required*}} {1 1 {Error: option -name is required*}} {1 1 {Error: at least one -band*}}}

test settle-window "-to: a jump after the window's end is not looked at; the same step without -to never settles" -body {
    list [near to10 [expr {[dict get [::meas::settle::measure [file join $::cases settle_kick.dat] $::t0 {{2 1.0 0.02}} 10e-6] t_s] * 1e6}] $::slow_us 0.01] \
         [near to6 [expr {[dict get [::meas::settle::measure [file join $::cases settle_kick.dat] $::t0 {{2 1.0 0.02}} 6e-6] t_s] * 1e6}] $::slow_us 0.01] \
         [catch {::meas::settle::measure [file join $::cases settle_kick.dat] $::t0 {{2 1.0 0.02}}} msg] $msg
} -match glob -result {{} {} 1 {column 2 never settles*}}

test settle-window-final "-to with TARGET final: the value at the window's end, not the data's last row" -body {
    set fin [::cases::step_exp 10e-6 1e-6 1.0]
    set want [expr {(1e-6 - 1e-6 * log(1.0 - $fin * 0.98) - $::t0) * 1e6}]
    near final [expr {[dict get [::meas::settle::measure [file join $::cases settle_kick.dat] $::t0 {{2 final 2%}} 10e-6] t_s] * 1e6}] $want 0.01
} -result {}

test settle-window-early "a window that ends before the column settles fails ('never settles')" -body {
    failure [run_cli settle [case settle_kick.dat] -t0 0.5e-6 -to 4e-6 -name ts -band {2 1.0 0.02}]
} -match glob -result {1 1 {Error: column 2 never settles*}}

test settle-cli-window "CLI: -to gives the settled time in microseconds; a window end before t0, past the data or not a number fails" -body {
    lassign [run_cli settle [case settle_kick.dat] -t0 0.5e-6 -to 10e-6 -name t_chain_us -band {2 1.0 0.02}] rc lines
    list $rc [near t_chain_us [dict get [values $lines] t_chain_us] $::slow_us 0.01] \
        [failure [run_cli settle [case settle_kick.dat] -t0 5e-6 -to 4e-6 -name ts -band {2 1.0 0.02}]] \
        [failure [run_cli settle [case settle_kick.dat] -t0 0.5e-6 -to 20e-6 -name ts -band {2 1.0 0.02}]] \
        [failure [run_cli settle [case settle_kick.dat] -t0 0.5e-6 -to 1e-5x -name ts -band {2 1.0 0.02}]]
} -match glob -result {0 {} {1 1 {Error: the window's end*}} {1 1 {Error: the window's end*}} {1 1 {Error: -to: '1e-5x' is not a number}}}

bad_input_tests settle -t0 0 -name ts -band {2 final 5%}

finish
