# Known-answer tests of meas/noiseshare.tcl (the noise bench's post step).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases meas]
set tool [file join $root meas noiseshare.tcl]
source $tool
# The raw files come from tests/cases/meas/gen_cases.tcl, written into this run's scratch folder.
source [file join $cases gen_cases.tcl]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] olf_noiseshare_[pid]]
file mkdir $scratch
::tcltest::configure -tmpdir $scratch
set raw [makeDirectory noiseshare_raw]
::cases::write_noise $raw

proc run_cli {args} {
    set code [catch {exec tclsh $::tool {*}$args} text]
    return [list $code $text]
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# noise_known.raw: gain 4; LNA generators 3 and 4 nV at the output (5 -> 1.25 nV in), equalizer 12
# (-> 3.0), and 27 nV^2 of others (one under xxtop.xlna., which must not count as the LNA's).
test noiseshare-known "known shares, input-referred" -body {
    array set got [shares [file join $raw noise_known.raw] {lna xtop.xlna. eq xtop.xeq.}]
    list [near $got(lna) 1.25 1e-9] [near $got(eq) 3.0 1e-9] [near $got(other) [expr {sqrt(27)/4}] 1e-9] [near $got(sum) 3.5 1e-9]
} -result {1 1 1 1}

test noiseshare-order "the groups' order does not move a share" -body {
    array set got [shares [file join $raw noise_known.raw] {eq xtop.xeq. lna xtop.xlna.}]
    list [near $got(lna) 1.25 1e-9] [near $got(eq) 3.0 1e-9]
} -result {1 1}

test noiseshare-parts "a generator's parts (.id, _thermal) are not counted twice" -body {
    lassign [read_raw [file join $raw noise_known.raw]] names values
    dict keys [totals $names $values]
} -result {onoise.m.xtop.xlna.xota.xm1.msky130_fd_pr__nfet_01v8 onoise_r.xtop.xlna.xfb.xr1.rbody onoise.m.xtop.xeq.xota.xm1.msky130_fd_pr__nfet_01v8 onoise.m.xxtop.xlna.xm9.msky130_fd_pr__nfet_01v8 onoise_r9}

test noiseshare-cli "the command line prints the figures" -body {
    lindex [run_cli [file join $raw noise_known.raw] -group lna=xtop.xlna. -group eq=xtop.xeq.] 1
} -result "noise_lna_nv = 1.25\nnoise_eq_nv = 3\nnoise_other_nv = 1.29904\nnoise_sum_nv = 3.5"

test noiseshare-unbalanced "generators that do not add up to the total fail" -body {
    run_cli [file join $raw noise_unbalanced.raw] -group lna=xtop.xlna.
} -match glob -result {1 {Error: the generators add up to*}}

test noiseshare-garbled "a value that is not a number fails" -body {
    run_cli [file join $raw noise_garbled.raw] -group lna=xtop.xlna.
} -match glob -result {1 {Error: *is not a number*}}

test noiseshare-missing "a missing file fails" -body {
    run_cli [file join $cases no_such_file.raw] -group lna=xtop.xlna.
} -match glob -result {1 {Error: cannot read*}}

test noiseshare-empty "an empty file fails" -body {
    run_cli [file join $cases empty.txt] -group lna=xtop.xlna.
} -match glob -result {1 {Error: *not an ngspice ASCII raw file*}}

test noiseshare-nogroup "a call without groups fails" -body {
    run_cli [file join $raw noise_known.raw]
} -match glob -result {1 {Error: usage*}}

# -noisy: xtop.xlna.xfb.xr1 makes 4 nV at the output; in noise_silent_unit.raw xr2 makes none.
# With lna as the only group, other is the equalizer's 12 nV and the 27 nV^2: sqrt(171)/4 = 3.26917.
test noiseshare-noisy-met "one noisy unit under the LNA's network, one expected" -body {
    lindex [run_cli [file join $raw noise_known.raw] -group lna=xtop.xlna. -noisy xtop.xlna.xfb.=1] 1
} -result "noise_lna_nv = 1.25\nnoise_other_nv = 3.26917\nnoise_sum_nv = 3.5\nnoisy_units = 1"

test noiseshare-noisy-short "two units expected where one makes noise: fails" -body {
    run_cli [file join $raw noise_known.raw] -group lna=xtop.xlna. -noisy xtop.xlna.xfb.=2
} -match glob -result {1 {*noisy_units = 1*Error: only 1 resistor units under xtop.xlna.xfb. make noise, of the 2 expected*}}

test noiseshare-noisy-silent "a unit whose generators are zero is named and fails the count" -body {
    run_cli [file join $raw noise_silent_unit.raw] -group lna=xtop.xlna. -noisy xtop.xlna.xfb.=2
} -match glob -result {1 {*noisy_units = 1*Error: only 1 *of the 2 expected; silent: xtop.xlna.xfb.xr2*}}

test noiseshare-noisy-faint "a unit 60 dB under the noisiest one is named and fails the count" -body {
    run_cli [file join $raw noise_faint_unit.raw] -group lna=xtop.xlna. -noisy xtop.xlna.xfb.=2
} -match glob -result {1 {*noisy_units = 1*Error: only 1 *of the 2 expected; silent: xtop.xlna.xfb.xr2*}}

test noiseshare-noisy-path "units elsewhere do not count: the equalizer's path has none" -body {
    run_cli [file join $raw noise_known.raw] -group lna=xtop.xlna. -noisy xtop.xeq.xfb.=1
} -match glob -result {1 {*noisy_units = 0*Error: only 0 resistor units under xtop.xeq.xfb.*}}

test noiseshare-noisy-garbled "a garbled -noisy fails" -body {
    run_cli [file join $raw noise_known.raw] -group lna=xtop.xlna. -noisy xtop.xlna.xfb.
} -match glob -result {1 {Error: -noisy takes PATH=N*}}

cleanupTests
file delete -force $scratch
