# model/extract.tcl: the OTA model's parameters from an OTA's measured figures.
#
#   source model/extract.tcl       (a library; the bench `model` runs it, model/modelbench.tcl)
#
# The model (model/olf_ota.va) is the two-stage Miller macromodel; on one side of its half circuit,
# driven by vi (half the differential input):
#   node 1:  gm1 vi + v1 (1/r1 + s c1) + (v1 - vz)/rz = 0
#   node z:  (vz - v1)/rz + s cc (vz - vo) = 0
#   output:  gm2 v1/(1 + s tau3) + vo (1/r2 + s cl) + s cc (vo - vz) = i_inj
# (tau3: the poles beyond the second, lumped in one at stage 2's input)
# from which H = vo/vi (open loop), A1 = v1/vi (stage 1), B = vo/v1 (stage 2) and Zout = vo/i_inj
# (vi = 0). The transistors' figures, measured on the OTA at its operating point in the chain with
# a DC-only feedback path (model/modelbench.tcl), are the same four responses, differential.
#
# ::model::extract::fit_h F H -> dict a0 fp1 fp2 wz fu
#   fits A0 (1 - s wz) / ((1 + s/p1)(1 + s/p2)) to an open-loop response (F in Hz, H a list of
#   {re im}): a0 from the lowest frequency (which must lie on the DC plateau), then a linear least
#   squares of (H - A0) = -s H u - s^2 H v - s A0 wz, each point weighted by 1/|H|, over the band
#   from a third of the -3 dB frequency to three times the unity-gain frequency; p1 and p2 are the
#   roots of 1 + u s + v s^2 (fp1 < fp2, Hz), wz in s/rad (positive: a right-half-plane zero at
#   1/(2 pi wz) Hz), fu the unity-gain frequency (Hz).
# ::model::extract::solve FIGURES -> dict of model parameters (gm1 r1 c1 cc rz gm2 r2 cl, and the
#   large-signal, noise and port figures passed through). FIGURES is a dict with
#     a0 fp1 fp2 wz   the open-loop fit (fp1 and fp2 in either order)
#     a1              stage 1's DC gain v1/vi (negative: stage 1 inverts)
#     r2              the output resistance at low frequency (ohm, half circuit)
#     zout_re zout_im the output impedance at 1 MHz (ohm, half circuit)
#     a1m_re a1m_im   stage 1's gain v1/vi at 1 MHz
#     cin vn fc i1max isnk isrc idd gbias   passed to the model as they are
#   The solve starts from the two-stage circuit's textbook relations (gm2 = A0/(A1 r2); cc from B;
#   c1 from Re(1/Zout) = 1/r2 + gm2 cc/(c1 + cc); r1 from p1 = 1/(gm2 r1 r2 cc); cl from
#   p2 = gm2 cc/(c1 cl + c1 cc + cl cc); rz from the zero wz = cc (1/gm2 - rz)), then corrects them
#   a fixed number of times against the model's own exact response, measured by fit_h on the same
#   grid, until A0, A1, p1, p2, the zero, Re(1/Zout) and B's cc agree. It fails when a figure is
#   missing or not a number, or when the figures admit no circuit (a negative capacitance).
# ::model::extract::response P F -> dict h a1 b zout, each a list of {re im} at the frequencies F.
# ::model::extract::triode V I VQ -> dict iq lam vk
#   an output device's current I against its voltage V from its rail (|vds|: a .dc sweep of its drain
#   at its quiescent gate, V rising), VQ its quiescent |vds| (the output at VOCM): iq = I(VQ);
#   lam = its output conductance over iq, the slope of a line fitted to I over VQ - 0.1 to VQ + 0.1 V;
#   vk the knee of the model's tanh(v/vk) (1 + lam (v - VQ)), fitted to I/iq in least squares over
#   0 < v <= VQ/2 (golden sections on log vk from 1 mV to 1 V, a fixed 60 steps). It fails on a
#   garbled or short sweep, one that does not reach VQ +- 0.1 V, or a device that does not carry
#   more current as v grows there.
# ::model::extract::knee_exp IQ VK -> kv
#   the exponent of a device's knee against its current, vk = vk0 (iq/iq0)^kv: the slope of a line
#   fitted in least squares to log vk against log iq over the pairs given (the triode fits of one
#   device at several gate voltages, in any order). It fails on fewer than 2 pairs, a pair that is
#   not two positive numbers, currents that do not spread (all within 1 %), or a slope outside 0..2.
# ::model::extract::cm_loop P F T FK -> dict gcm tauc rms
#   the output common-mode correction (the model's gcm through a pole 1/(2 pi tauc)) that gives the
#   model the OTA's measured CM loop gain around FK: T the transistors' loop gain (the CMFB broken
#   at its sense pair's gate, T = -v(cms)/v(cms_inj)), a list of {re im} at the frequencies F. The
#   model's loop broken at its CM error is gcm Zout(f)/(1 + s tauc), Zout its half circuit's output
#   impedance (parameter set P, with the characterisation's load clx); log |T| is fitted in least
#   squares over FK/10 to 10 FK: for each tauc the best gcm in closed form, tauc by golden
#   sections on its logarithm (pole from FK/1000 to 1000 FK, a fixed 60 steps); rms is the fit's
#   rms error in dB. It fails when F does not cover FK/10 to 10 FK, T is garbled, or the best pole
#   runs to the end of its search.
package require Tcl 8.6

namespace eval ::model::extract {
    variable pi 3.14159265358979
    variable fz1 1e6
    # the frequency grid on which the solve measures the model: 10 Hz to 1 GHz, 10 a decade (the bench's .ac grid)
    variable grid {}
    for {set i 0} {$i <= 80} {incr i} { lappend grid [expr {10.0 * pow(10.0, $i / 10.0)}] }
}

proc ::model::extract::fail {text} {
    return -code error -errorcode MODEL "Error: $text"
}

# A finite number (not NaN, not infinite).
proc ::model::extract::isnum {x} {
    expr {[string is double -strict $x] && $x == $x && abs($x) < Inf}
}

# complex numbers as {re im}
proc ::model::extract::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc ::model::extract::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc ::model::extract::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc ::model::extract::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { fail "division by zero in a complex quotient" }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc ::model::extract::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# Solve the 3x3 complex system M x = r (Gaussian elimination with partial pivoting).
proc ::model::extract::csolve3 {m r} {
    set n 3
    for {set c 0} {$c < $n} {incr c} {
        set best $c
        for {set k [expr {$c + 1}]} {$k < $n} {incr k} {
            if {[cabs [lindex $m $k $c]] > [cabs [lindex $m $best $c]]} { set best $k }
        }
        if {[cabs [lindex $m $best $c]] == 0} { fail "singular nodal matrix" }
        if {$best != $c} {
            set t [lindex $m $c]; lset m $c [lindex $m $best]; lset m $best $t
            set t [lindex $r $c]; lset r $c [lindex $r $best]; lset r $best $t
        }
        for {set k [expr {$c + 1}]} {$k < $n} {incr k} {
            set f [cdiv [lindex $m $k $c] [lindex $m $c $c]]
            for {set j $c} {$j < $n} {incr j} {
                lset m $k $j [csub [lindex $m $k $j] [cmul $f [lindex $m $c $j]]]
            }
            lset r $k [csub [lindex $r $k] [cmul $f [lindex $r $c]]]
        }
    }
    set x [lrepeat $n {0 0}]
    for {set c [expr {$n - 1}]} {$c >= 0} {incr c -1} {
        set acc [lindex $r $c]
        for {set j [expr {$c + 1}]} {$j < $n} {incr j} {
            set acc [csub $acc [cmul [lindex $m $c $j] [lindex $x $j]]]
        }
        lset x $c [cdiv $acc [lindex $m $c $c]]
    }
    return $x
}

# The half circuit's responses at frequencies F (Hz).
proc ::model::extract::response {p freqs} {
    variable pi
    foreach k {gm1 r1 c1 cc rz gm2 r2 cl} { set $k [dict get $p $k] }
    # the characterisation's own load on each output (not the model's): clx
    set cl [expr {$cl + ([dict exists $p clx] ? [dict get $p clx] : 0.0)}]
    set tau3 [expr {[dict exists $p tau3] ? [dict get $p tau3] : 0.0}]
    set out [dict create h {} a1 {} b {} zout {}]
    foreach f $freqs {
        set w [expr {2 * $pi * $f}]
        set grz [list [expr {1.0 / $rz}] 0]
        set ygz [list [expr {1.0 / $rz}] [expr {$w * $cc}]]
        set m [list \
            [list [list [expr {1.0 / $r1 + 1.0 / $rz}] [expr {$w * $c1}]] [list [expr {-1.0 / $rz}] 0] {0 0}] \
            [list [list [expr {-1.0 / $rz}] 0] $ygz [list 0 [expr {-$w * $cc}]]] \
            [list [cdiv [list $gm2 0] [list 1 [expr {$w * $tau3}]]] [list 0 [expr {-$w * $cc}]] [list [expr {1.0 / $r2}] [expr {$w * ($cl + $cc)}]]]]
        # driven by vi = 1: the current gm1 vi leaves node 1
        lassign [csolve3 $m [list [list [expr {-$gm1}] 0] {0 0} {0 0}]] v1 vz vo
        dict lappend out h $vo
        dict lappend out a1 $v1
        dict lappend out b [cdiv $vo $v1]
        # vi = 0, a unit current into the output
        lassign [csolve3 $m [list {0 0} {0 0} {1 0}]] v1 vz vo
        dict lappend out zout $vo
    }
    return $out
}

# Linear interpolation in log frequency of the first crossing of |H| (in dB) through LEVEL.
proc ::model::extract::crossing {freqs mags level what} {
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set m0 [lindex $mags [expr {$i - 1}]]; set m1 [lindex $mags $i]
        if {($m0 - $level) * ($m1 - $level) <= 0 && $m0 != $m1} {
            set f0 [lindex $freqs [expr {$i - 1}]]; set f1 [lindex $freqs $i]
            set t [expr {($level - $m0) / ($m1 - $m0)}]
            return [expr {$f0 * pow($f1 / $f0, $t)}]
        }
    }
    fail "the response never crosses its $what"
}

proc ::model::extract::fit_h {freqs h} {
    variable pi
    if {[llength $freqs] != [llength $h] || [llength $freqs] < 8} {
        fail "fit_h needs as many responses as frequencies, at least 8 (got [llength $freqs] and [llength $h])"
    }
    set mags {}
    foreach f $freqs z $h {
        if {![string is double -strict $f] || [llength $z] != 2
            || ![string is double -strict [lindex $z 0]] || ![string is double -strict [lindex $z 1]]} {
            fail "fit_h: a point that is not a number: $f {$z}"
        }
        if {[cabs $z] == 0} { fail "fit_h: zero response at $f Hz" }
        lappend mags [expr {20 * log10([cabs $z])}]
    }
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        if {[lindex $freqs $i] <= [lindex $freqs [expr {$i - 1}]]} { fail "fit_h: frequencies not rising at row $i" }
    }
    set a0 [cabs [lindex $h 0]]
    if {abs([lindex $mags 0] - [lindex $mags 1]) > 0.05} {
        fail "fit_h: the lowest frequencies ([lindex $freqs 0], [lindex $freqs 1] Hz) are not on the DC plateau"
    }
    if {[lindex $h 0 0] <= 0} { fail "fit_h: the response is not positive at DC (an inverting amplifier, or the feedback's sign)" }
    set f3 [crossing $freqs $mags [expr {[lindex $mags 0] - 3.0103}] "-3 dB level"]
    set fu [crossing $freqs $mags 0.0 "unity gain"]
    set rows {}
    foreach f $freqs z $h {
        if {$f < $f3 / 3.0 || $f > 3.0 * $fu} continue
        set w [expr {2 * $pi * $f}]
        set s [list 0 $w]
        set s2 [list [expr {-$w * $w}] 0]
        set wt [expr {1.0 / [cabs $z]}]
        # (H - A0) = u (-s H) + v (-s^2 H) + wz (-s A0)
        set lhs [csub $z [list $a0 0]]
        set cu [cmul {-1 0} [cmul $s $z]]
        set cv [cmul {-1 0} [cmul $s2 $z]]
        set cw [cmul {-1 0} [cmul $s [list $a0 0]]]
        foreach part {0 1} {
            lappend rows [list [expr {$wt * [lindex $cu $part]}] [expr {$wt * [lindex $cv $part]}] \
                              [expr {$wt * [lindex $cw $part]}] [expr {$wt * [lindex $lhs $part]}]]
        }
    }
    if {[llength $rows] < 12} { fail "fit_h: only [expr {[llength $rows] / 2}] points between f3/3 and 3 fu" }
    # column scales, then the normal equations
    set scale {}
    foreach c {0 1 2} {
        set s 0.0
        foreach r $rows { set s [expr {max($s, abs([lindex $r $c]))}] }
        if {$s == 0} { fail "fit_h: a column of the least squares is empty" }
        lappend scale $s
    }
    set ata [lrepeat 3 [lrepeat 3 0.0]]
    set atb [lrepeat 3 0.0]
    foreach r $rows {
        set x {}
        foreach c {0 1 2} { lappend x [expr {[lindex $r $c] / [lindex $scale $c]}] }
        set y [lindex $r 3]
        foreach i {0 1 2} {
            lset atb $i [expr {[lindex $atb $i] + [lindex $x $i] * $y}]
            foreach j {0 1 2} { lset ata $i $j [expr {[lindex $ata $i $j] + [lindex $x $i] * [lindex $x $j]}] }
        }
    }
    set m {}; set rhs {}
    foreach i {0 1 2} {
        set row {}
        foreach j {0 1 2} { lappend row [list [lindex $ata $i $j] 0] }
        lappend m $row
        lappend rhs [list [lindex $atb $i] 0]
    }
    set sol [csolve3 $m $rhs]
    set u  [expr {[lindex $sol 0 0] / [lindex $scale 0]}]
    set v  [expr {[lindex $sol 1 0] / [lindex $scale 1]}]
    set wz [expr {[lindex $sol 2 0] / [lindex $scale 2]}]
    set disc [expr {$u * $u - 4 * $v}]
    if {$v <= 0 || $u <= 0 || $disc < 0} {
        fail [format "fit_h: the fit's poles are not two real left-half-plane poles (u %g, v %g)" $u $v]
    }
    set pa [expr {($u - sqrt($disc)) / (2 * $v)}]
    set pb [expr {($u + sqrt($disc)) / (2 * $v)}]
    return [dict create a0 $a0 fp1 [expr {$pa / (2 * $pi)}] fp2 [expr {$pb / (2 * $pi)}] wz $wz fu $fu]
}

# The figures of a parameter set, measured as the bench measures the transistors.
proc ::model::extract::figures {p} {
    variable grid
    variable fz1
    set r [response $p $grid]
    set fit [fit_h $grid [dict get $r h]]
    set one [response $p [list $fz1]]
    set low [response $p [list [lindex $grid 0]]]
    lassign [lindex [dict get $one zout] 0] zre zim
    lassign [lindex [dict get $one a1] 0] are aim
    return [dict merge $fit [dict create a1 [lindex [dict get $low a1] 0 0] r2 [lindex [dict get $low zout] 0 0] \
                                 zout_re $zre zout_im $zim a1m_re $are a1m_im $aim]]
}

# A real linear system A x = b by Gaussian elimination with partial pivoting.
proc ::model::extract::rsolve {a b} {
    set n [llength $b]
    for {set c 0} {$c < $n} {incr c} {
        set best $c
        for {set k [expr {$c + 1}]} {$k < $n} {incr k} {
            if {abs([lindex $a $k $c]) > abs([lindex $a $best $c])} { set best $k }
        }
        if {[lindex $a $best $c] == 0} { fail "solve: singular normal equations" }
        if {$best != $c} {
            set t [lindex $a $c]; lset a $c [lindex $a $best]; lset a $best $t
            set t [lindex $b $c]; lset b $c [lindex $b $best]; lset b $best $t
        }
        for {set k [expr {$c + 1}]} {$k < $n} {incr k} {
            set f [expr {[lindex $a $k $c] / [lindex $a $c $c]}]
            for {set j $c} {$j < $n} {incr j} { lset a $k $j [expr {[lindex $a $k $j] - $f * [lindex $a $c $j]}] }
            lset b $k [expr {[lindex $b $k] - $f * [lindex $b $c]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set c [expr {$n - 1}]} {$c >= 0} {incr c -1} {
        set acc [lindex $b $c]
        for {set j [expr {$c + 1}]} {$j < $n} {incr j} { set acc [expr {$acc - [lindex $a $c $j] * [lindex $x $j]}] }
        lset x $c [expr {$acc / [lindex $a $c $c]}]
    }
    return $x
}

# Residuals of parameter set P against the target T, dimensionless. T holds either the figures
# (a0 fp1 fp2 wz a1 r2 zout_re zout_im a1m_re a1m_im) or, with the key responses, the measured
# responses (f h a1 zout, each a list of {re im} on the frequencies f): then the relative complex
# error of H (weighed 3), A1 and Zout (weighed 1) at every frequency.
proc ::model::extract::misfit {p t} {
    variable pi
    if {[dict exists $t responses]} {
        set m [dict get $t responses]
        if {[catch {response $p [dict get $m f]} r]} { return {} }
        set out {}
        # H weighs most: the loops and the chain's gain follow it; A1 and Zout place the split
        # between the stages and the output's drive
        foreach k {h a1 zout} wk {3.0 1.0 1.0} {
            foreach a [dict get $r $k] b [dict get $m $k] {
                set d [csub $a $b]; set n [expr {[cabs $b] / $wk}]
                lappend out [expr {[lindex $d 0] / $n}] [expr {[lindex $d 1] / $n}]
            }
        }
        return $out
    }
    if {[catch {figures $p} m]} { return {} }
    set zt [list [dict get $t zout_re] [dict get $t zout_im]]
    set at [list [dict get $t a1m_re] [dict get $t a1m_im]]
    set zd [csub [list [dict get $m zout_re] [dict get $m zout_im]] $zt]
    set ad [csub [list [dict get $m a1m_re] [dict get $m a1m_im]] $at]
    return [list \
        [expr {log([dict get $m a0] / [dict get $t a0])}] \
        [expr {log([dict get $m fp1] / [dict get $t fp1])}] \
        [expr {log([dict get $m fp2] / [dict get $t fp2])}] \
        [expr {([dict get $m wz] - [dict get $t wz]) * 2 * $pi * [dict get $t fp2]}] \
        [expr {log([dict get $m a1] / [dict get $t a1])}] \
        [expr {log([dict get $m r2] / [dict get $t r2])}] \
        [expr {[lindex $zd 0] / [cabs $zt]}] [expr {[lindex $zd 1] / [cabs $zt]}] \
        [expr {[lindex $ad 0] / [cabs $at]}] [expr {[lindex $ad 1] / [cabs $at]}]]
}

proc ::model::extract::sumsq {r} { set s 0.0; foreach x $r { set s [expr {$s + $x * $x}] }; return $s }

# Levenberg-Marquardt on the logarithms of the parameters NAMES of P against target T, a fixed
# number of steps. Returns P with the key misfit (rms residual).
proc ::model::extract::refine {p names t} {
    set fixed $p
    set q {}
    foreach n $names { lappend q [expr {log([dict get $p $n])}] }
    set mk {{fixed names q} { foreach n $names v $q { dict set fixed $n [expr {exp($v)}] }; return $fixed }}
    set r [misfit [apply $mk $fixed $names $q] $t]
    if {![llength $r]} { fail "solve: the start has no response to measure" }
    set n [llength $names]
    set lambda 1e-2
    for {set it 0} {$it < 80 && [sumsq $r] > 1e-16} {incr it} {
        set jac {}
        for {set i 0} {$i < $n} {incr i} {
            set qq $q
            lset qq $i [expr {[lindex $q $i] + 1e-6}]
            set rr [misfit [apply $mk $fixed $names $qq] $t]
            if {![llength $rr]} { fail "solve: a step of the fit left the model without a response" }
            set col {}
            foreach a $rr b $r { lappend col [expr {($a - $b) / 1e-6}] }
            lappend jac $col
        }
        set jtj {}; set jtr {}
        for {set i 0} {$i < $n} {incr i} {
            set row {}
            for {set j 0} {$j < $n} {incr j} {
                set s 0.0
                foreach a [lindex $jac $i] b [lindex $jac $j] { set s [expr {$s + $a * $b}] }
                lappend row $s
            }
            lappend jtj $row
            set s 0.0
            foreach a [lindex $jac $i] b $r { set s [expr {$s - $a * $b}] }
            lappend jtr $s
        }
        set better 0
        for {set tries 0} {$tries < 16} {incr tries} {
            set a $jtj
            for {set i 0} {$i < $n} {incr i} {
                lset a $i $i [expr {[lindex $jtj $i $i] * (1 + $lambda) + 1e-15}]
            }
            set dq [rsolve $a $jtr]
            set qn {}
            foreach v $q d $dq { lappend qn [expr {$v + max(min($d, 1.0), -1.0)}] }
            set rn [misfit [apply $mk $fixed $names $qn] $t]
            if {[llength $rn] && [sumsq $rn] < [sumsq $r]} {
                set q $qn; set r $rn; set lambda [expr {max($lambda / 10, 1e-12)}]; set better 1
                break
            }
            set lambda [expr {$lambda * 10}]
        }
        if {!$better} break
    }
    set p [apply $mk $fixed $names $q]
    dict set p misfit [expr {sqrt([sumsq $r] / [llength $r])}]
    return $p
}

proc ::model::extract::solve {figs {responses {}} {clx 0.0}} {
    variable pi
    variable fz1
    set need {a0 fp1 fp2 wz a1 r2 zout_re zout_im a1m_re a1m_im}
    set pass {cin vn fc i1max isnk isrc idd gbias}
    foreach k [concat $need $pass] {
        if {![dict exists $figs $k]} { fail "solve: the figure $k is missing" }
        if {![string is double -strict [dict get $figs $k]]} { fail "solve: the figure $k is not a number ([dict get $figs $k])" }
        set $k [dict get $figs $k]
    }
    foreach k {a0 fp1 fp2 r2} {
        if {![expr {[set $k] > 0}]} { fail "solve: the figure $k must be positive (got [set $k])" }
    }
    foreach k $pass {
        if {[set $k] < 0} { fail "solve: the figure $k must not be negative (got [set $k])" }
    }
    if {$a1 >= 0} { fail "solve: stage 1's DC gain a1 must be negative, stage 1 inverts (got $a1)" }
    # the poles in either order
    if {$fp1 > $fp2} { lassign [list $fp2 $fp1] fp1 fp2 }
    # the textbook start: gm2 = A0/(|A1| r2); Re(1/Zout) = 1/r2 + gm2 k, k = cc/(c1 + cc);
    # p2 = gm2 k/(cl + c1 k); |A1| in mid band = gm1 (cl + cc)/(gm2 cc) with gm1/cc = A0 p1
    set gm2 [expr {$a0 / (-$a1 * $r2)}]
    set y [cdiv {1 0} [list $zout_re $zout_im]]
    set k [expr {min(max(([lindex $y 0] - 1.0 / $r2) / $gm2, 0.05), 0.95)}]
    set x [expr {$gm2 * $k / (2 * $pi * $fp2)}]
    set ct [expr {[cabs [list $a1m_re $a1m_im]] * $gm2 / (2 * $pi * $fp1 * $a0)}]
    set cc [expr {max(($ct - $x) / $k, 0.2 * $ct)}]
    set c1 [expr {$cc * (1 - $k) / $k}]
    set cl [expr {max($ct - $cc - $clx, 0.05 * $cc)}]
    set r1 [expr {1.0 / (2 * $pi * $fp1 * $gm2 * $r2 * $cc)}]
    set rz [expr {max(1.0 / $gm2 - $wz / $cc, 1.0)}]
    set gm1 [expr {-$a1 / $r1}]
    set p [dict create gm1 $gm1 r1 $r1 c1 $c1 cc $cc rz $rz gm2 $gm2 r2 $r2 cl $cl clx $clx tau3 1e-12]
    set names {gm1 r1 c1 cc rz gm2 r2 cl}
    if {[llength $responses]} {
        # from the measured responses: the excess phase's pole too
        set p [refine $p [concat $names tau3] [dict create responses $responses]]
    } else {
        set p [refine $p $names [dict create a0 $a0 fp1 $fp1 fp2 $fp2 wz $wz a1 $a1 r2 $r2 \
                     zout_re $zout_re zout_im $zout_im a1m_re $a1m_re a1m_im $a1m_im]]
    }
    dict unset p clx
    foreach k $pass { dict set p $k [set $k] }
    return $p
}

# An output device's triode and output conductance from its current against |vds| (see the head).
proc ::model::extract::triode {v i vq} {
    if {[llength $v] != [llength $i] || [llength $v] < 8} {
        fail "triode: needs as many currents as voltages, at least 8 (got [llength $v] and [llength $i])"
    }
    foreach x $v y $i {
        if {![isnum $x] || ![isnum $y]} { fail "triode: a point that is not a number: $x $y" }
    }
    if {![isnum $vq] || $vq <= 0} { fail "triode: the quiescent voltage must be a positive number (got $vq)" }
    for {set k 1} {$k < [llength $v]} {incr k} {
        if {[lindex $v $k] <= [lindex $v [expr {$k - 1}]]} { fail "triode: voltages not rising at point $k" }
    }
    if {[lindex $v 0] > 0.0 || [lindex $v end] < $vq + 0.1} {
        fail [format "triode: the sweep (%g to %g V) must run from 0 past the quiescent %g V + 0.1 V" [lindex $v 0] [lindex $v end] $vq]
    }
    # the line through the points within 0.1 V of VQ: its value at VQ and its slope
    set n 0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $v y $i {
        if {abs($x - $vq) > 0.1 + 1e-9} continue
        set x [expr {$x - $vq}]
        incr n; set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    if {$n < 3} { fail "triode: only $n points within 0.1 V of the quiescent $vq V" }
    set det [expr {$n * $sxx - $sx * $sx}]
    set slope [expr {($n * $sxy - $sx * $sy) / $det}]
    set iq [expr {($sy - $slope * $sx) / $n}]
    if {$iq <= 0} { fail [format "triode: the device carries no current at its quiescent %g V (%g A)" $vq $iq] }
    if {$slope < 0} { fail [format "triode: the device's current falls as its voltage grows (%g S at %g V)" $slope $vq] }
    set lam [expr {$slope / $iq}]
    # the knee: least squares of tanh(v/vk) (1 + lam (v - vq)) against I/iq over 0 < v <= vq/2
    set pts {}
    foreach x $v y $i {
        if {$x > 0 && $x <= $vq / 2.0 + 1e-9} { lappend pts $x [expr {$y / $iq}] }
    }
    if {[llength $pts] < 10} { fail "triode: fewer than 5 points between 0 and half the quiescent voltage" }
    set cost {{pts lam vq lk} {
        set vk [expr {exp($lk)}]; set e 0.0
        foreach {x r} $pts { set e [expr {$e + pow(tanh($x / $vk) * (1.0 + $lam * ($x - $vq)) - $r, 2)}] }
        return $e
    }}
    set a [expr {log(1e-3)}]; set b [expr {log(1.0)}]
    set g [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set c [expr {$b - $g * ($b - $a)}]; set d [expr {$a + $g * ($b - $a)}]
    set fc [apply $cost $pts $lam $vq $c]; set fd [apply $cost $pts $lam $vq $d]
    for {set it 0} {$it < 60} {incr it} {
        if {$fc < $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $g * ($b - $a)}]; set fc [apply $cost $pts $lam $vq $c]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $g * ($b - $a)}]; set fd [apply $cost $pts $lam $vq $d]
        }
    }
    set vk [expr {exp(($a + $b) / 2.0)}]
    if {$vk < 1.01e-3 || $vk > 0.99} { fail [format "triode: the knee runs to the end of its search (%g V)" $vk] }
    return [dict create iq $iq lam $lam vk $vk]
}

# The CM correction's transconductance and pole from the OTA's measured CM loop gain (see the head).
proc ::model::extract::cm_loop {p freqs t fk} {
    variable pi
    if {[llength $freqs] != [llength $t] || [llength $freqs] < 2} {
        fail "cm_loop: needs as many loop gains as frequencies, at least 2 (got [llength $freqs] and [llength $t])"
    }
    foreach f $freqs z $t {
        if {![isnum $f] || [llength $z] != 2 || ![isnum [lindex $z 0]] || ![isnum [lindex $z 1]]} {
            fail "cm_loop: a point that is not a number: $f {$z}"
        }
        if {$f <= 0 || [cabs $z] == 0} { fail "cm_loop: a zero frequency or loop gain at $f Hz" }
    }
    for {set k 1} {$k < [llength $freqs]} {incr k} {
        if {[lindex $freqs $k] <= [lindex $freqs [expr {$k - 1}]]} { fail "cm_loop: frequencies not rising at row $k" }
    }
    if {![isnum $fk] || !($fk > 0) || [lindex $freqs 0] > $fk / 10.0 * 1.0001 || [lindex $freqs end] < $fk * 10.0 / 1.0001} {
        fail [format "cm_loop: the loop gain (%g to %g Hz) must cover %g to %g Hz" [lindex $freqs 0] [lindex $freqs end] [expr {$fk / 10.0}] [expr {$fk * 10.0}]]
    }
    # log |T| and log |Zout| on the band
    set band {}
    set fs {}
    foreach f $freqs z $t {
        if {$f < $fk / 10.0 / 1.0001 || $f > $fk * 10.0 * 1.0001} continue
        lappend fs $f
        lappend band [expr {log([cabs $z])}]
    }
    if {[llength $fs] < 5} { fail "cm_loop: only [llength $fs] points between [expr {$fk / 10.0}] and [expr {$fk * 10.0}] Hz" }
    set lz {}
    foreach z [dict get [response $p $fs] zout] { lappend lz [expr {log([cabs $z])}] }
    # for a pole fc: log gcm = mean(log|T| - log|Zout| + log|1 + j f/fc|); the squared error left
    set best {{fs band lz lfc} {
        set fc [expr {exp($lfc)}]; set n [llength $fs]
        set r {}
        foreach f $fs a $band b $lz { lappend r [expr {$a - $b + 0.5 * log(1.0 + ($f / $fc) * ($f / $fc))}] }
        set m 0.0; foreach x $r { set m [expr {$m + $x / $n}] }
        set e 0.0; foreach x $r { set e [expr {$e + ($x - $m) * ($x - $m)}] }
        return [list $e $m]
    }}
    set a [expr {log($fk / 1000.0)}]; set b [expr {log($fk * 1000.0)}]
    set g [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set c [expr {$b - $g * ($b - $a)}]; set d [expr {$a + $g * ($b - $a)}]
    set fc_ [lindex [apply $best $fs $band $lz $c] 0]; set fd [lindex [apply $best $fs $band $lz $d] 0]
    for {set it 0} {$it < 60} {incr it} {
        if {$fc_ < $fd} {
            set b $d; set d $c; set fd $fc_
            set c [expr {$b - $g * ($b - $a)}]; set fc_ [lindex [apply $best $fs $band $lz $c] 0]
        } else {
            set a $c; set c $d; set fc_ $fd
            set d [expr {$a + $g * ($b - $a)}]; set fd [lindex [apply $best $fs $band $lz $d] 0]
        }
    }
    set lfc [expr {($a + $b) / 2.0}]
    if {$lfc < log($fk / 1000.0) + 0.01 || $lfc > log($fk * 1000.0) - 0.01} {
        fail [format "cm_loop: the CM pole runs to the end of its search (%g Hz)" [expr {exp($lfc)}]]
    }
    lassign [apply $best $fs $band $lz $lfc] e m
    set fc [expr {exp($lfc)}]
    return [dict create gcm [expr {exp($m)}] tauc [expr {1.0 / (2 * $pi * $fc)}] \
                rms [expr {20.0 / log(10.0) * sqrt($e / [llength $fs])}]]
}

# The exponent of a device's knee against its current (see the head).
proc ::model::extract::knee_exp {iqs vks} {
    if {[llength $iqs] != [llength $vks] || [llength $iqs] < 2} {
        fail "knee_exp: needs as many knees as currents, at least 2 (got [llength $iqs] and [llength $vks])"
    }
    set n 0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach i $iqs v $vks {
        if {![isnum $i] || ![isnum $v] || $i <= 0 || $v <= 0} {
            fail "knee_exp: a current and knee that are not two positive numbers: $i $v"
        }
        set x [expr {log($i)}]; set y [expr {log($v)}]
        incr n; set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set lo [tcl::mathfunc::min {*}$iqs]; set hi [tcl::mathfunc::max {*}$iqs]
    if {$hi < 1.01 * $lo} { fail "knee_exp: the currents do not spread (all within 1 %)" }
    set det [expr {$n * $sxx - $sx * $sx}]
    set k [expr {($n * $sxy - $sx * $sy) / $det}]
    # square law gives 0.5; a short device in velocity saturation (the LNA's M8/M9 at L 0.18) about 1,
    # and its fitted droop somewhat more (1.21 at fast_hot, extracted core): past 2 the fit is not a
    # knee's any more
    if {$k < 0 || $k > 2} { fail [format "knee_exp: the knee's exponent %g lies outside 0 to 2" $k] }
    return $k
}
