# Known-answer tests of model/extract.tcl (the OTA model's parameters from measured figures) and of
# the level searches of model/modelbench.tcl. The signals are written out here from their formulas:
# the two-pole response A0 (1 - s wz)/((1 + s/p1)(1 + s/p2)) and the model's own half circuit.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root model modelbench.tcl]

set ::pi 3.14159265358979
set ::grid $::model::extract::grid

# The two-pole, one-zero response on the grid.
proc twopole {a0 f1 f2 wz} {
    set h {}
    foreach f $::grid {
        set s [list 0 [expr {2 * $::pi * $f}]]
        set num [::model::extract::cmul [list $a0 0] [::model::extract::csub {1 0} [::model::extract::cmul $s [list $wz 0]]]]
        set d1 [::model::extract::cadd {1 0} [::model::extract::cdiv $s [list [expr {2 * $::pi * $f1}] 0]]]
        set d2 [::model::extract::cadd {1 0} [::model::extract::cdiv $s [list [expr {2 * $::pi * $f2}] 0]]]
        lappend h [::model::extract::cdiv $num [::model::extract::cmul $d1 $d2]]
    }
    return $h
}

proc fit_check {a0 f1 f2 wz} {
    set got [::model::extract::fit_h $::grid [twopole $a0 $f1 $f2 $wz]]
    return [all_near [near_rel a0 [dict get $got a0] $a0 0.01] [near_rel fp1 [dict get $got fp1] $f1 0.01] \
                [near_rel fp2 [dict get $got fp2] $f2 0.01] \
                [near "wz (in units of the second pole's time)" [expr {[dict get $got wz] * 2 * $::pi * $f2}] [expr {$wz * 2 * $::pi * $f2}] 0.01]]
}

test extract-fit-rhp "two poles and a right-half-plane zero come back within 1 %" -body {
    fit_check 3000.0 30e3 200e6 [expr {1.0 / (2 * $::pi * 400e6)}]
} -result {}

test extract-fit-lhp "a left-half-plane zero comes back with its sign" -body {
    fit_check 5000.0 12e3 150e6 [expr {-1.0 / (2 * $::pi * 600e6)}]
} -result {}

test extract-fit-double "twice the gain and half the first pole: the same GBW, told apart" -body {
    set a [::model::extract::fit_h $::grid [twopole 3000.0 30e3 200e6 0.0]]
    set b [::model::extract::fit_h $::grid [twopole 6000.0 15e3 200e6 0.0]]
    all_near [near_rel a0 [dict get $b a0] [expr {2 * [dict get $a a0]}] 0.01] \
        [near_rel fp1 [dict get $b fp1] [expr {[dict get $a fp1] / 2}] 0.01]
} -result {}

test extract-fit-inverting "an inverting response (negative at DC) fails" -body {
    set h {}
    foreach z [twopole 3000.0 30e3 200e6 0.0] { lappend h [list [expr {-[lindex $z 0]}] [expr {-[lindex $z 1]}]] }
    list [catch {::model::extract::fit_h $::grid $h} msg] [string match "*not positive at DC*" $msg]
} -result {1 1}

test extract-fit-garbled "a point that is not a number fails" -body {
    set h [twopole 3000.0 30e3 200e6 0.0]
    lset h 10 {abc 0}
    list [catch {::model::extract::fit_h $::grid $h} msg] [string match "*not a number*" $msg]
} -result {1 1}

test extract-fit-short "fewer responses than frequencies fails" -body {
    list [catch {::model::extract::fit_h $::grid [lrange [twopole 3000.0 30e3 200e6 0.0] 0 end-1]} msg] \
        [string match "*as many responses as frequencies*" $msg]
} -result {1 1}

test extract-fit-noplateau "a response with no DC plateau at its lowest frequencies fails" -body {
    list [catch {::model::extract::fit_h $::grid [twopole 3000.0 5.0 200e6 0.0]} msg] \
        [string match "*not on the DC plateau*" $msg]
} -result {1 1}

# A parameter set like the chain's LNA OTA (the bench's tt figures, rounded), and its figures.
# Measured, as the bench measures, with 5 pF on each output (clx) that the solve takes out again.
set ::known {gm1 6.5e-3 r1 17.6e3 c1 3.3e-12 cc 13.5e-12 rz 190.0 tau3 0.0 gm2 7.0e-3 r2 4.0e3 cl 1.0e-12 clx 5e-12}
set ::pass {cin 19e-12 vn 4.4e-9 fc 46e3 i1max 2.7e-4 isnk 5.6e-4 isrc 1.26e-2 idd 1.6e-3 gbias 7.9e-6}

test extract-solve-figures "the model fed a known set's figures reproduces A0, p1, p2 and the zero within 1 %" -body {
    set want [::model::extract::figures $::known]
    set p [::model::extract::solve [dict merge $want $::pass] {} 5e-12]
    set got [::model::extract::figures [dict merge $p {clx 5e-12}]]
    all_near [near_rel a0 [dict get $got a0] [dict get $want a0] 0.01] \
        [near_rel fp1 [dict get $got fp1] [dict get $want fp1] 0.01] \
        [near_rel fp2 [dict get $got fp2] [dict get $want fp2] 0.01] \
        [near wz [expr {[dict get $got wz] * 2 * $::pi * [dict get $want fp2]}] [expr {[dict get $want wz] * 2 * $::pi * [dict get $want fp2]}] 0.01]
} -result {}

test extract-solve-order "the two poles given in either order come back the same" -body {
    set want [dict merge [::model::extract::figures $::known] $::pass]
    set swapped [dict merge $want [dict create fp1 [dict get $want fp2] fp2 [dict get $want fp1]]]
    set a [::model::extract::solve $want {} 5e-12]
    set b [::model::extract::solve $swapped {} 5e-12]
    set out {}
    foreach k {gm1 r1 c1 cc rz gm2 r2 cl} { lappend out [near_rel $k [dict get $b $k] [dict get $a $k] 1e-9] }
    all_near {*}$out
} -result {}

test extract-solve-responses "from the known set's responses (with a 5 pF load taken out), every parameter within 1 %" -body {
    set k [dict merge $::known {tau3 3e-10}]
    set f [lrange $::grid 0 70]
    set r [::model::extract::response $k $f]
    set want [dict merge [::model::extract::figures $k] $::pass]
    set p [::model::extract::solve $want [dict create f $f h [dict get $r h] a1 [dict get $r a1] zout [dict get $r zout]] 5e-12]
    set out {}
    foreach n {gm1 r1 c1 cc rz tau3 gm2 r2 cl} { lappend out [near_rel $n [dict get $p $n] [dict get $k $n] 0.01] }
    foreach n {cin vn fc i1max isnk isrc idd gbias} { lappend out [near_rel $n [dict get $p $n] [dict get $::pass $n] 1e-12] }
    all_near {*}$out
} -result {}

test extract-solve-missing "a missing figure fails" -body {
    set figs [dict merge [::model::extract::figures $::known] $::pass]
    dict unset figs zout_im
    list [catch {::model::extract::solve $figs} msg] [string match "*zout_im is missing*" $msg]
} -result {1 1}

test extract-solve-garbled "a figure that is not a number fails" -body {
    set figs [dict merge [::model::extract::figures $::known] $::pass]
    dict set figs a0 3e3x
    list [catch {::model::extract::solve $figs} msg] [string match "*a0 is not a number*" $msg]
} -result {1 1}

test extract-solve-sign "a non-inverting first stage (a1 > 0) fails" -body {
    set figs [dict merge [::model::extract::figures $::known] $::pass]
    dict set figs a1 [expr {-[dict get $figs a1]}]
    list [catch {::model::extract::solve $figs} msg] [string match "*a1 must be negative*" $msg]
} -result {1 1}

# model/modelbench.tcl's level search over an HD3 staircase {{vpp hd3_dbc} ...}
set ::stairs {{2.0 -66.0} {2.4 -61.0} {2.8 -56.0} {3.2 -40.0} {3.6 -26.0}}

test modelbench-level "the level where HD3 reaches -55 dBc, interpolated in dB against log level" -body {
    set want [expr {2.8 * pow(3.2 / 2.8, (-55.0 + 56.0) / (-40.0 + 56.0))}]
    near_rel level [::mb::level_at $::stairs -55] $want 1e-9
} -result {}

test modelbench-level-first "the first crossing is taken, not a later one" -body {
    # HD3 reaches -55 between 2.4 and 2.8, dips back, then rises again
    near_rel level [::mb::level_at {{2.0 -60.0} {2.4 -57.0} {2.8 -50.0} {3.2 -58.0} {3.6 -40.0}} -55] \
        [expr {2.4 * pow(2.8 / 2.4, 2.0 / 7.0)}] 1e-9
} -result {}

test modelbench-level-never "a staircase that never reaches the level fails" -body {
    list [catch {::mb::level_at {{2.0 -80.0} {3.0 -70.0}} -55} msg] [string match "*stays under*" $msg]
} -result {1 1}

test modelbench-level-above "a staircase already above the level at its first step fails" -body {
    list [catch {::mb::level_at {{2.0 -50.0} {3.0 -40.0}} -55} msg] [string match "*already*" $msg]
} -result {1 1}

test modelbench-hd3-at "HD3 at a level between two steps, and either neighbour's value at a step" -body {
    all_near [near mid [::mb::hd3_at $::stairs [expr {sqrt(2.8 * 3.2)}]] -48.0 1e-9] \
        [near step [::mb::hd3_at $::stairs 2.4] -61.0 1e-9]
} -result {}

test modelbench-hd3-outside "a level outside the staircase fails" -body {
    list [catch {::mb::hd3_at $::stairs 4.0} msg] [string match "*outside the staircase*" $msg]
} -result {1 1}

# model/modelbench.tcl's split of the input noise into white and flicker
proc density {w fc f} { expr {$w * sqrt(1.0 + $fc / $f)} }

test modelbench-noise "white density and flicker corner back from the densities at 200 kHz and 1 kHz" -body {
    set out {}
    foreach {w fc} {4.4e-9 46e3 5.8e-9 5e3} {
        lassign [::mb::white_flicker [density $w $fc 200e3] [density $w $fc 1e3]] gw gfc
        lappend out [near_rel white $gw $w 1e-9] [near_rel corner $gfc $fc 1e-9]
    }
    all_near {*}$out
} -result {}

test modelbench-noise-swapped "the two densities swapped (1 kHz under 200 kHz) give no flicker, not a negative one" -body {
    lassign [::mb::white_flicker 5e-9 4e-9] gw gfc
    all_near [near white $gw 5e-9 1e-18] [near corner $gfc 0.0 0.0]
} -result {}

test modelbench-noise-bad "a density of zero fails" -body {
    list [catch {::mb::white_flicker 0 4e-9} msg] [string match "*must be positive*" $msg]
} -result {1 1}

finish
