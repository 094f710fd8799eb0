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

# model/extract.tcl's output-device triode: a current against |vds| written from the model's own
# law iq tanh(v/vk) (1 + lam (v - vq)), 10 mV steps from 0 to 1.8 V
proc device_curve {iq vk lam vq} {
    set v {}; set i {}
    for {set k 0} {$k <= 180} {incr k} {
        set x [expr {$k * 0.01}]
        lappend v $x; lappend i [expr {$iq * tanh($x / $vk) * (1.0 + $lam * ($x - $vq))}]
    }
    return [list $v $i]
}

test extract-triode "knee, output conductance and current come back within 1 % from the model's own law" -body {
    set out {}
    foreach {iq vk lam vq} {5.6e-4 0.082 0.28 0.9  3.8e-4 0.16 0.10 0.89} {
        lassign [device_curve $iq $vk $lam $vq] v i
        set r [::model::extract::triode $v $i $vq]
        lappend out [near_rel iq [dict get $r iq] $iq 0.01] [near_rel vk [dict get $r vk] $vk 0.01] \
            [near_rel lam [dict get $r lam] $lam 0.01]
    }
    all_near {*}$out
} -result {}

test extract-triode-double "a knee twice as wide comes back twice as wide" -body {
    lassign [device_curve 5e-4 0.06 0.2 0.9] v i
    lassign [device_curve 5e-4 0.12 0.2 0.9] v2 i2
    near_rel ratio [expr {[dict get [::model::extract::triode $v2 $i2 0.9] vk] / [dict get [::model::extract::triode $v $i 0.9] vk]}] 2.0 0.01
} -result {}

test extract-triode-falling "a sweep that runs down (not rising) fails" -body {
    lassign [device_curve 5e-4 0.08 0.25 0.9] v i
    list [catch {::model::extract::triode [lreverse $v] [lreverse $i] 0.9} msg] [string match "*not rising*" $msg]
} -result {1 1}

test extract-triode-short "a sweep that stops before the quiescent voltage + 0.1 V fails" -body {
    lassign [device_curve 5e-4 0.08 0.25 0.9] v i
    list [catch {::model::extract::triode [lrange $v 0 90] [lrange $i 0 90] 0.9} msg] [string match "*must run from 0 past*" $msg]
} -result {1 1}

test extract-triode-garbled "a current that is not a number fails" -body {
    lassign [device_curve 5e-4 0.08 0.25 0.9] v i
    lset i 40 1.2e-4x
    list [catch {::model::extract::triode $v $i 0.9} msg] [string match "*not a number*" $msg]
} -result {1 1}

test extract-triode-sign "a current that falls as |vds| grows (a sign slip) fails" -body {
    lassign [device_curve 5e-4 0.08 0.25 0.9] v i
    set neg {}; foreach x $i { lappend neg [expr {-$x}] }
    list [catch {::model::extract::triode $v $neg 0.9} msg] [string match "*no current*" $msg]
} -result {1 1}

# the knee's exponent against the current
test extract-knee-exp "vk = vk0 (iq/iq0)^0.35 gives 0.35, in either order of the pairs" -body {
    set iqs {8.8e-4 3.8e-4 1.3e-4 6.0e-4}
    set vks {}; foreach i $iqs { lappend vks [expr {0.083 * pow($i / 3.8e-4, 0.35)}] }
    all_near [near kv [::model::extract::knee_exp $iqs $vks] 0.35 1e-9] \
        [near kv_reversed [::model::extract::knee_exp [lreverse $iqs] [lreverse $vks]] 0.35 1e-9]
} -result {}

test extract-knee-exp-double "an exponent twice as large comes back twice as large" -body {
    set iqs {8.8e-4 3.8e-4 1.3e-4}
    set vks {}; foreach i $iqs { lappend vks [expr {0.083 * pow($i / 3.8e-4, 0.4)}] }
    near kv [::model::extract::knee_exp $iqs $vks] 0.4 1e-9
} -result {}

test extract-knee-exp-one "a single pair fails" -body {
    list [catch {::model::extract::knee_exp {3.8e-4} {0.083}} msg] [string match "*at least 2*" $msg]
} -result {1 1}

test extract-knee-exp-flat "currents that do not spread fail" -body {
    list [catch {::model::extract::knee_exp {3.8e-4 3.81e-4} {0.083 0.084}} msg] [string match "*do not spread*" $msg]
} -result {1 1}

test extract-knee-exp-short "a short device's exponent above 1 (1.21) comes back" -body {
    set iqs {8.8e-4 3.8e-4 1.3e-4}
    set vks {}; foreach i $iqs { lappend vks [expr {0.083 * pow($i / 3.8e-4, 1.21)}] }
    near kv [::model::extract::knee_exp $iqs $vks] 1.21 1e-9
} -result {}

test extract-knee-exp-range "an exponent past 2 or under 0 fails" -body {
    set iqs {8.8e-4 3.8e-4 1.3e-4}
    set up {}; set down {}
    foreach i $iqs { lappend up [expr {0.083 * pow($i / 3.8e-4, 2.5)}]; lappend down [expr {0.083 * pow($i / 3.8e-4, -0.3)}] }
    list [catch {::model::extract::knee_exp $iqs $up} m1] [string match "*outside 0 to 2*" $m1] \
        [catch {::model::extract::knee_exp $iqs $down} m2] [string match "*outside 0 to 2*" $m2]
} -result {1 1 1 1}

test extract-knee-exp-garbled "a knee that is not a positive number fails" -body {
    list [catch {::model::extract::knee_exp {3.8e-4 8e-4} {0.083 -0.1}} msg] [string match "*positive numbers*" $msg]
} -result {1 1}

# the output common-mode correction from a CM loop gain written from the model's own loop,
# gcm Zout(f)/(1 + j f/fc), on the 10-a-decade grid
proc cm_gain {p gcm fc} {
    set t {}
    foreach f $::grid z [dict get [::model::extract::response $p $::grid] zout] {
        lappend t [::model::extract::cdiv [::model::extract::cmul [list $gcm 0] $z] [list 1 [expr {$f / $fc}]]]
    }
    return $t
}

test extract-cm-loop "gcm and the pole come back within 1 % from the model's own CM loop" -body {
    set out {}
    foreach {gcm fc} {0.09 4.0e5  0.03 1.5e6} {
        set r [::model::extract::cm_loop $::known $::grid [cm_gain $::known $gcm $fc] 400e3]
        lappend out [near_rel gcm [dict get $r gcm] $gcm 0.01] \
            [near_rel fc [expr {1.0 / (2 * $::pi * [dict get $r tauc])}] $fc 0.01] [near rms_db [dict get $r rms] 0.0 0.01]
    }
    all_near {*}$out
} -result {}

test extract-cm-loop-double "a loop gain twice as large gives twice the gcm" -body {
    set a [::model::extract::cm_loop $::known $::grid [cm_gain $::known 0.05 4e5] 400e3]
    set b [::model::extract::cm_loop $::known $::grid [cm_gain $::known 0.10 4e5] 400e3]
    near_rel ratio [expr {[dict get $b gcm] / [dict get $a gcm]}] 2.0 0.01
} -result {}

test extract-cm-loop-band "a loop gain that stops short of ten times FK fails" -body {
    set t [cm_gain $::known 0.09 4e5]
    list [catch {::model::extract::cm_loop $::known [lrange $::grid 0 50] [lrange $t 0 50] 400e3} msg] [string match "*must cover*" $msg]
} -result {1 1}

test extract-cm-loop-garbled "a loop gain that is not a number fails" -body {
    set t [cm_gain $::known 0.09 4e5]
    lset t 50 {nan 0}
    list [catch {::model::extract::cm_loop $::known $::grid $t 400e3} msg] [string match "*not a number*" $msg]
} -result {1 1}

test extract-cm-loop-short "fewer loop gains than frequencies fails" -body {
    set t [cm_gain $::known 0.09 4e5]
    list [catch {::model::extract::cm_loop $::known $::grid [lrange $t 0 end-1] 400e3} msg] [string match "*as many loop gains*" $msg]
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

# model/modelbench.tcl's instance paths and operating-point nodes, which start its transistor decks
test modelbench-instances "every instance of a cell, nested, with parameters after the cell's name" -body {
    set lines {
        "Xtop a b olf_top"
        "Xota q r olf_ota_lna cmprobe={cmi}"
        ".subckt olf_top a b"
        "Xlna a b olf_lna"
        "Xeq a b olf_eq"
        ".ends olf_top"
        ".subckt olf_lna a b"
        "XOTA a b c OLF_OTA_LNA"
        ".ends"
        ".subckt olf_eq a b"
        "Xota a b c olf_ota_flt"
        ".ends"
    }
    list [lsort [::mb::instances $lines olf_ota_lna]] [::mb::instances $lines olf_ota_flt] [::mb::instances $lines olf_bias]
} -result {{xota xtop.xlna.xota} xtop.xeq.xota {}}

test modelbench-op-nodes "node voltages from print all, devices and branches left out" -body {
    set f [makeFile "outp = 9.05e-01\nxota.x1p = 7.99e-01\nvdd#branch = -3.9e-03\nm.xota.xm1.msky130_fd_pr__nfet_01v8#body = 1e-12\nxota.x2.rb = 0.9\n" op_nodes.txt]
    ::mb::op_nodes $f
} -result {outp 0.905 xota.x1p 0.799 xota.x2.rb 0.9}

test modelbench-op-nodes-none "a file with no node voltage fails, and so does a missing one" -body {
    set f [makeFile "vdd#branch = -3.9e-03\n" op_empty.txt]
    list [catch {::mb::op_nodes $f} msg] [string match "*holds no node voltage*" $msg] \
        [catch {::mb::op_nodes [file join $::tmpdir no_such_op.txt]} msg2] [string match "*cannot read*" $msg2]
} -result {1 1 1 1}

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

# meas/wrdata.tcl's filter of the benches' starting points out of the model chain's decks (modelbench, records)
test modelbench-no-nodesets "every .nodeset line goes, whatever its case; the rest stays in order" -body {
    ::meas::no_nodesets [list "* title" ".nodeset v(a)=0.9 v(b)={vdd-1.0}" "R1 a b 1k" "  .NODESET v(c)=0.2" ".nodesetx keep" "Vb b 0 1"]
} -result [list "* title" "R1 a b 1k" ".nodesetx keep" "Vb b 0 1"]

test modelbench-no-nodesets-none "lines with no .nodeset come back unchanged" -body {
    ::meas::no_nodesets [list "R1 a b 1k" ".op"]
} -result [list "R1 a b 1k" ".op"]
