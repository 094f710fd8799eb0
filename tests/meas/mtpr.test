# Known-answer tests of model/mtpr.tcl (missing-tone power ratio over whole periods of the grid).
# Records from tests/cases/meas/mtpr_cases.tcl, written into the scratch folder: 28 tones at
# k x 34.5 kHz, k = 4 to 32, k = 18 left out (or filled to a known level), 10 ns steps, 60 us.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root model mtpr.tcl]
source [file join $::cases mtpr_cases.tcl]

set ::tmp [makeDirectory mtpr]
proc rec {name what lines {c3 0.0}} { return [::mtcases::write [file join $::tmp $name.dat] $what $lines $c3] }
proc flat {amp} { return [lmap {k a} [::mtcases::tones [list apply [list k "return $amp"]]] {list $k $a}] }
proc mt {file {t0 0} {n 2}} { return [::meas::mtpr::measure $file 34.5e3 $t0 $n 4 32 18] }

# equal tones of 30 mV, the hole filled by a tone 60 dB under them
set ::f60 [rec hole60 "equal tones, hole at -60 dB" [concat [flat 0.03] [list [list 18 3e-5 0.4]]]]
# the same with the hole at -40 dB, and an off-grid tone of 3 uV at k = 10.5 (floor 28 bins wide)
set ::f40 [rec hole40 "equal tones, hole at -40 dB, 3 uV at k 10.5" \
               [concat [flat 0.03] [list [list 18 3e-4 1.0] [list 10.5 3e-6 0.2]]]]

test mtpr-hole60 "a hole 60 dB under equal tones reads 60 dB to 0.1 dB; tones flat; the floor (resampling 10 ns rows: about 110 dB) far under" -body {
    set r [mt $::f60]
    list [all_near [near mtpr_db [dict get $r mtpr_db] 60.0 0.1] [near spread_db [dict get $r spread_db] 0.0 0.01]] \
         [expr {[dict get $r floor_db] > 100}]
} -result {{} 1}

test mtpr-hole40-floor "a hole at -40 dB reads 40 dB; one 3 uV off-grid tone in 28 bins gives the floor exactly" -body {
    set r [mt $::f40]
    # mean tone power (0.03^2/2) over the off-grid bins' mean power ((3e-6)^2/2 / 28)
    set want [expr {10.0 * log10(0.03 * 0.03 / (3e-6 * 3e-6 / 28.0))}]
    all_near [near mtpr_db [dict get $r mtpr_db] 40.0 0.1] [near floor_db [dict get $r floor_db] $want 0.1]
} -result {}

test mtpr-window "the answer does not depend on where the whole-period window starts" -body {
    set out {}
    foreach {t0 n} {0 2 1.3e-6 2 2.02e-6 2} {
        lappend out [near "mtpr_db from $t0" [dict get [mt $::f60 $t0 $n] mtpr_db] 60.0 0.1]
    }
    all_near {*}$out
} -result {}

test mtpr-cubic "a hole filled by y + c3 y^3: the ratio from the convolved line spectrum, to 0.1 dB" -body {
    set lines [flat 0.03]
    set c3 0.8
    set f [rec cubic "equal tones through y + 0.8 y^3" $lines $c3]
    set spec [::mtcases::cubic_lines $lines $c3]
    set amps [lmap {k a} [::mtcases::tones {apply {k {return 0}}}] {dict get $spec $k}]
    set want [::mtcases::ratio_db $amps [dict get $spec 18]]
    set r [mt $f]
    # the cubic's products lie on the grid only, so the off-grid floor stays far under the hole
    list [near mtpr_db [dict get $r mtpr_db] $want 0.1] [expr {$want > 30 && $want < 90}] \
         [expr {[dict get $r floor_db] > [dict get $r mtpr_db] + 40}]
} -result {{} 1 1}

# unequal tones: 10 and 30 mV alternating, in both orders, and a ramp up and down; hole 0.1 mV
proc alt {big} { return [list apply [list k "expr {\$k % 2 == $big ? 0.03 : 0.01}"]] }
proc ramp {up} { return [list apply [list k "expr {$up ? 0.002 * \$k : 0.002 * (36 - \$k)}"]] }

test mtpr-unequal-orders "unequal tones in both orders (alternating 30/10 mV, a ramp up and down): the known ratio and spread each way" -body {
    set out {}
    foreach {tag amp} [list odd [alt 1] even [alt 0] up [ramp 1] down [ramp 0]] {
        set tones [::mtcases::tones $amp]
        set lines [concat [lmap {k a} $tones {list $k $a}] [list [list 18 1e-4 0.9]]]
        set want [::mtcases::ratio_db [dict values $tones] 1e-4]
        set r [mt [rec $tag "unequal tones ($tag), hole 0.1 mV" $lines]]
        set amps [dict values $tones]
        set spread [expr {20.0 * log10([tcl::mathfunc::max {*}$amps] / [tcl::mathfunc::min {*}$amps])}]
        lappend out [near "$tag mtpr_db" [dict get $r mtpr_db] $want 0.1] [near "$tag spread_db" [dict get $r spread_db] $spread 0.05]
    }
    all_near {*}$out
} -result {}

test mtpr-unequal-answer "the alternating case's answer is the mean of powers (5e-4), not of amplitudes (4e-4): 66.99 dB" -body {
    set r [mt [rec alt_answer "10 and 30 mV alternating, hole 0.1 mV" \
                   [concat [lmap {k a} [::mtcases::tones [alt 1]] {list $k $a}] [list [list 18 1e-4 0.9]]]]]
    near mtpr_db [dict get $r mtpr_db] [expr {10.0 * log10(5e-4 / 1e-8)}] 0.1
} -result {}

test mtpr-level "sin u + cos(2u)/2 (tones k 2 and 4, hole k 3 at 1 mV): peaks +0.75 and -1.5 V, vpp 2.25 V, crest 1.897; amplitudes 1 and 0.5" -body {
    set pi2 [expr {acos(0.0)}]
    set f [::mtcases::write [file join $::tmp two.dat] "k 2 and 4" [list {2 1.0 0.0} [list 4 0.5 $pi2] {3 0.001 0.5}]]
    set r [::meas::mtpr::measure $f 34.5e3 0 2 2 4 3]
    all_near [near_rel vpp [dict get $r vpp] 2.25 0.001] \
             [near_rel crest [dict get $r crest] [expr {1.5 / sqrt(1.25 / 2.0)}] 0.001] \
             [near_rel tone2 [dict get $r tones 2] 1.0 0.001] [near_rel tone4 [dict get $r tones 4] 0.5 0.001] \
             [near_rel hole [dict get $r hole] 0.001 0.001] \
             [near mtpr_db [dict get $r mtpr_db] [expr {10.0 * log10(1.25 / 2.0 / 1e-6)}] 0.1]
} -result {}

# ---- the CLI, and what it must refuse
proc run_mtpr {args} {
    set old [pwd]
    cd $::root
    set code [catch {exec [info nameofexecutable] [file join model mtpr.tcl] {*}$args 2>@1} out opts]
    cd $old
    set rc 0
    if {$code} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $rc [split [string trimright $out \n] \n]]
}
set ::opts {-grid 34.5e3 -from 0 -periods 2 -kmin 4 -kmax 32 -hole 18}

test mtpr-cli "CLI: mtpr_db, floor_db, spread_db, vpp, crest; exit 0" -body {
    lassign [run_mtpr $::f60 {*}$::opts] rc lines
    list $rc [lsort [dict keys [values $lines]]] [near mtpr_db [dict get [values $lines] mtpr_db] 60.0 0.1]
} -result {0 {crest floor_db mtpr_db spread_db vpp} {}}

test mtpr-cli-past-end "a window that runs past the data fails" -body {
    failure [run_mtpr $::f60 -grid 34.5e3 -from 10e-6 -periods 2 -kmin 4 -kmax 32 -hole 18]
} -match glob -result {1 1 {Error: window * runs past the data*}}

test mtpr-cli-one-period "one period leaves no off-grid bin for the floor: fails" -body {
    failure [run_mtpr $::f60 -grid 34.5e3 -from 0 -periods 1 -kmin 4 -kmax 32 -hole 18]
} -match glob -result {1 1 {Error: -periods must be at least 2*}}

test mtpr-cli-hole-outside "a hole outside the tones fails, and so does a fractional k" -body {
    list [failure [run_mtpr $::f60 -grid 34.5e3 -from 0 -periods 2 -kmin 4 -kmax 32 -hole 33]] \
         [failure [run_mtpr $::f60 -grid 34.5e3 -from 0 -periods 2 -kmin 4 -kmax 32 -hole 18.5]]
} -match glob -result {{1 1 {Error: the empty tone 33 is not inside 4..32}} {1 1 {Error: -hole must be a whole number*}}}

test mtpr-cli-missing-option "a missing -grid fails, and so does a non-numeric one" -body {
    list [failure [run_mtpr $::f60 -from 0 -periods 2 -kmin 4 -kmax 32 -hole 18]] \
         [failure [run_mtpr $::f60 -grid 34.5k -from 0 -periods 2 -kmin 4 -kmax 32 -hole 18]]
} -match glob -result {{1 1 {Error: option -grid is required*}} {1 1 {Error: -grid: '34.5k' is not a number}}}

test mtpr-empty-hole "a hole that holds exactly nothing (a record of zeros) fails rather than read infinite" -body {
    set f [file join $::tmp zeros.dat]
    set ch [open $f w]; puts $ch "time vout"
    for {set i 0} {$i <= 6000} {incr i} { puts $ch "[expr {$i * 1e-8}] 0.0" }
    close $ch
    failure [run_mtpr $f {*}$::opts]
} -match glob -result {1 1 {Error: a tone's bin is exactly zero*}}

set ::tmpbad [makeDirectory mtpr_bad]
set ::zero [file join $::tmpbad zero_bytes.dat]
close [open $::zero w]
foreach {tag file} [list missing [case no_such_file.dat] zero-bytes $::zero empty [case empty.dat] \
                        header-only [case header_only.dat] one-row [case one_row.dat] garbled [case garbled.dat] \
                        short-row [case short_row.dat]] {
    test mtpr-bad-$tag "mtpr refuses a $tag input with exit 1 and one Error line" -body {
        failure [run_mtpr $file {*}$::opts]
    } -match glob -result {1 1 {Error: *}}
}

finish
