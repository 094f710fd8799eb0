# tests/cases/meas/gen_cases.tcl: the known-answer signals of the measurement procedures in meas/.
#
#   tclsh tests/cases/meas/gen_cases.tcl ?OUTDIR?     writes the case files (default: this folder)
#
# Sourced (by tests/meas/*.test) it only defines the signals and their analytic answers:
# the answers come from the formulas below (bisection on the formula, never from the sampled
# files), so a test compares what a procedure reads off a sampled file with the exact value.
# Every file it writes to its folder is in the ngspice wrdata form (wr_singlescale, wr_vecnames): a first line saying
# which generator made it (# comment), then the column names, then rows.
package require Tcl 8.6

namespace eval ::cases {
    variable pi [expr {acos(-1.0)}]
    variable gen "tests/cases/meas/gen_cases.tcl"
}

# ---- complex helpers: a complex number is {re im} ----
proc ::cases::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc ::cases::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}
proc ::cases::cabs {a} { lassign $a r i; return [expr {hypot($r, $i)}] }
proc ::cases::polar {mag deg} {
    variable pi
    return [list [expr {$mag * cos($deg * $pi / 180.0)}] [expr {$mag * sin($deg * $pi / 180.0)}]]
}
# 1 / prod(1 + j f/fp)
proc ::cases::poles {f fps} {
    set h {1.0 0.0}
    foreach fp $fps { set h [cdiv $h [list 1.0 [expr {$f / $fp}]]] }
    return $h
}
proc ::cases::logspace {f1 f2 perdec} {
    set n [expr {int(round(log10($f2 / $f1) * $perdec))}]
    set out {}
    for {set k 0} {$k <= $n} {incr k} { lappend out [expr {$f1 * pow(10.0, double($k) / $perdec)}] }
    return $out
}
# root of FN (a command prefix taking x) between a and b, by bisection
proc ::cases::bisect {fn a b} {
    set fa [{*}$fn $a]
    for {set k 0} {$k < 200} {incr k} {
        set m [expr {0.5 * ($a + $b)}]
        set fm [{*}$fn $m]
        if {($fm > 0) == ($fa > 0)} { set a $m; set fa $fm } else { set b $m }
        if {abs($b - $a) <= 1e-15 * max(1.0, abs($a))} { break }
    }
    return [expr {0.5 * ($a + $b)}]
}
# all sign changes of FN on [a, b] scanned in N steps, each refined by bisection
proc ::cases::roots {fn a b n} {
    set out {}
    set xp $a; set fp [{*}$fn $a]
    for {set k 1} {$k <= $n} {incr k} {
        set x [expr {$a + ($b - $a) * $k / double($n)}]
        set fx [{*}$fn $x]
        if {($fx > 0) != ($fp > 0)} { lappend out [bisect $fn $xp $x] }
        set xp $x; set fp $fx
    }
    return $out
}

# ---- loops: T(f) as {re im}; phase answers are continuous (unwrapped) by construction ----
# two poles: A0 = 1000, 10 kHz, 12 MHz (phase stays above -180: no gain margin)
proc ::cases::loop2 {f} { return [cmul {1000.0 0.0} [poles $f {1e4 12e6}]] }
proc ::cases::loop2_phase {f} { return [expr {-(atan($f / 1e4) + atan($f / 12e6)) * 180.0 / $::cases::pi}] }
# three poles: A0 = 1000, 10 kHz, 30 MHz, 60 MHz (phase crosses -180 near 42 MHz)
proc ::cases::loop3 {f} { return [cmul {1000.0 0.0} [poles $f {1e4 30e6 60e6}]] }
proc ::cases::loop3_phase {f} {
    return [expr {-(atan($f / 1e4) + atan($f / 30e6) + atan($f / 60e6)) * 180.0 / $::cases::pi}]
}
# three unity crossings (down near 10 MHz, up near 21 MHz, down near 28 MHz) from a 12 dB
# resonant bump on a one-pole magnitude; the phase is set apart from the magnitude so that the
# worst margin (40 deg) is at the first crossing (case a) or at the last one (case b).
proc ::cases::multi_db {f} {
    set x [expr {log10($f)}]
    return [expr {80.0 - 10.0 * log10(1.0 + pow($f / 1e3, 2)) + 12.0 * exp(-pow(($x - 7.4) / 0.1, 2))}]
}
proc ::cases::multi_phase {case f} {
    set x [expr {log10($f)}]
    if {$case eq "a"} { return [expr {-100.0 - 20.0 * (1.0 - tanh(($x - 7.16) / 0.04))}] }
    return [expr {-100.0 - 20.0 * (1.0 + tanh(($x - 7.387) / 0.02))}]
}
proc ::cases::multi {case f} { return [polar [expr {pow(10.0, [multi_db $f] / 20.0)}] [multi_phase $case $f]] }

# The analytic answer of a loop case: dict crossings {{f pm} ...}, pm, ugf_hz, and gm_db or nothing.
proc ::cases::loop_answer {name} {
    switch -- $name {
        loop_2pole { set mag {::cases::loop2}; set ph {::cases::loop2_phase}; set range {1e2 1e9} }
        loop_3pole { set mag {::cases::loop3}; set ph {::cases::loop3_phase}; set range {1e2 1e9} }
        loop_multi_a { set mag {::cases::multi a}; set ph {::cases::multi_phase a}; set range {1e4 1e8} }
        loop_multi_b { set mag {::cases::multi b}; set ph {::cases::multi_phase b}; set range {1e4 1e8} }
        default { error "no loop case $name" }
    }
    lassign $range fa fb
    set xa [expr {log10($fa)}]; set xb [expr {log10($fb)}]
    set dbx [list apply {{mag x} { expr {20.0 * log10([::cases::cabs [{*}$mag [expr {pow(10.0, $x)}]]])} }} $mag]
    set crossings {}
    foreach x [roots $dbx $xa $xb 40000] {
        set f [expr {pow(10.0, $x)}]
        lappend crossings [list $f [expr {180.0 + [{*}$ph $f]}]]
    }
    set worst [lindex $crossings 0]
    foreach c $crossings { if {[lindex $c 1] < [lindex $worst 1]} { set worst $c } }
    set r [dict create crossings $crossings pm [lindex $worst 1] ugf_hz [lindex $worst 0]]
    set phx [list apply {{ph x} { expr {[{*}$ph [expr {pow(10.0, $x)}]] + 180.0} }} $ph]
    set r180 [roots $phx $xa $xb 40000]
    if {[llength $r180]} {
        set f180 [expr {pow(10.0, [lindex $r180 0])}]
        dict set r gm_db [expr {-20.0 * log10([cabs [{*}$mag $f180]])}]
        dict set r f180_hz $f180
    }
    return $r
}

# ---- harmonics: f0 = 200 kHz, 80 points a period, 5 periods (401 rows) ----
# column v1: 0.9 V + 0.5 V sine, HD2 -46 dBc, HD3 -60 dBc; column v2: 0.25 V, HD2 -70, HD3 -40.
set ::cases::hd_f0 200e3
set ::cases::hd_cols {{0.5 -46.0 -60.0} {0.25 -70.0 -40.0}}
proc ::cases::hd_signal {t amp hd2 hd3} {
    set w [expr {2.0 * $::cases::pi * $::cases::hd_f0}]
    return [expr {0.9 + $amp * sin($w * $t + 0.3) + $amp * pow(10.0, $hd2 / 20.0) * sin(2.0 * $w * $t + 1.1) \
                      + $amp * pow(10.0, $hd3 / 20.0) * sin(3.0 * $w * $t - 0.7)}]
}

# ---- -3 dB: a 1 MHz RC and a Q = 2 lowpass (f0 = 1 MHz), 1 kHz to 100 MHz, 20 a decade ----
proc ::cases::rc {f} { return [cdiv {1.0 0.0} [list 1.0 [expr {$f / 1e6}]]] }
proc ::cases::lp2 {f} {
    set u [expr {$f / 1e6}]
    return [cdiv {1.0 0.0} [list [expr {1.0 - $u * $u}] [expr {$u / 2.0}]]]
}
# exact -3 dB frequency against the reference frequency fref
proc ::cases::rc_f3db {fref} {
    set ur [expr {$fref / 1e6}]
    return [expr {1e6 * sqrt(1.0 + 2.0 * $ur * $ur)}]
}
proc ::cases::lp2_f3db {fref} {
    set q 2.0
    set ur [expr {$fref / 1e6}]
    set dr [expr {pow(1.0 - $ur * $ur, 2) + pow($ur / $q, 2)}]
    # (1-u^2)^2 + (u/Q)^2 = 2 dr  ->  u^4 - (2 - 1/Q^2) u^2 + 1 - 2 dr = 0, larger root
    set b [expr {2.0 - 1.0 / ($q * $q)}]
    set u2 [expr {0.5 * ($b + sqrt($b * $b - 4.0 * (1.0 - 2.0 * $dr)))}]
    return [expr {1e6 * sqrt($u2)}]
}

# ---- settling: steps at 1 us ----
proc ::cases::step_exp {t tau amp} {
    if {$t <= 1e-6} { return 0.0 }
    return [expr {$amp * (1.0 - exp(-($t - 1e-6) / $tau))}]
}
# damped cosine: 1 - exp(-t'/1us) cos(2 pi 1MHz t'), t' = t - 1 us
proc ::cases::ring {t} {
    if {$t <= 1e-6} { return 0.0 }
    set tp [expr {$t - 1e-6}]
    return [expr {1.0 - exp(-$tp / 1e-6) * cos(2.0 * $::cases::pi * 1e6 * $tp)}]
}
# exact settling time after t0 of an exponential step into target +- tol (target = amp)
proc ::cases::exp_settle {tau amp tol t0} { return [expr {1e-6 + $tau * log($amp / $tol) - $t0}] }
# last exit of the damped cosine from 1 +- tol: last root of |x - 1| - tol, scanned finely
proc ::cases::ring_settle {tol t0} {
    set fn [list apply {{tol t} { expr {abs([::cases::ring $t] - 1.0) - $tol} }} $tol]
    set r [roots $fn 1.0001e-6 12e-6 110000]
    return [expr {[lindex $r end] - $t0}]
}

# ---- writers ----
proc ::cases::fmt {v} { return [format %.9e $v] }
proc ::cases::write {dir name what names rows} {
    set ch [open [file join $dir $name] w]
    puts $ch "# generated by $::cases::gen: $what"
    puts $ch [join $names "  "]
    foreach r $rows {
        set line {}
        foreach v $r { lappend line [fmt $v] }
        puts $ch " [join $line {  }]"
    }
    close $ch
}
proc ::cases::ac_rows {fs fn} {
    set rows {}
    foreach f $fs { lappend rows [list $f {*}[{*}$fn $f]] }
    return $rows
}

proc ::cases::write_all {dir} {
    file mkdir $dir
    set fs [logspace 1e2 1e9 20]
    write $dir loop_2pole.dat "two-pole loop, A0 1000, poles 10 kHz and 12 MHz" {frequency T T} [ac_rows $fs ::cases::loop2]
    write $dir loop_3pole.dat "three-pole loop, A0 1000, poles 10 kHz, 30 MHz, 60 MHz" {frequency T T} [ac_rows $fs ::cases::loop3]
    set fm [logspace 1e4 1e8 40]
    write $dir loop_multi_a.dat "three unity crossings, worst margin (40 deg) at the first" {frequency T T} [ac_rows $fm {::cases::multi a}]
    write $dir loop_multi_b.dat "three unity crossings, worst margin (40 deg) at the last" {frequency T T} [ac_rows $fm {::cases::multi b}]
    write $dir loop_nocross.dat "one-pole loop, A0 1e5, pole 1 kHz, data end at 1 MHz (|T| stays above 1)" {frequency T T} \
        [ac_rows [logspace 1e1 1e6 10] {apply {{f} { ::cases::cmul {1e5 0.0} [::cases::poles $f {1e3}] }}}]
    # harmonics
    set rows {}
    set dt [expr {1.0 / $::cases::hd_f0 / 80.0}]
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * $dt}]
        set r [list $t]
        foreach c $::cases::hd_cols { lappend r [hd_signal $t {*}$c] }
        lappend rows $r
    }
    write $dir hd3_sine.dat "200 kHz sines, 80 points a period, 5 periods: v1 0.5 V HD2 -46 HD3 -60 dBc; v2 0.25 V HD2 -70 HD3 -40 dBc" \
        {time v1 v2} $rows
    # -3 dB
    set fa [logspace 1e3 1e8 20]
    write $dir f3db_rc.dat "1 MHz RC lowpass" {frequency H H} [ac_rows $fa ::cases::rc]
    write $dir f3db_q2.dat "second-order lowpass, f0 1 MHz, Q 2 (6 dB peak)" {frequency H H} [ac_rows $fa ::cases::lp2]
    write $dir f3db_flat.dat "flat response, |H| = 0.5" {frequency H H} [ac_rows [logspace 1e3 1e7 1] {apply {{f} { list 0.5 0.0 }}}]
    # settling, 50 ns steps to 12 us (241 rows)
    set e {}; set two {}; set sw {}
    for {set k 0} {$k <= 240} {incr k} {
        set t [expr {$k * 50e-9}]
        set s [step_exp $t 1e-6 1.0]
        set q [step_exp $t 0.4e-6 0.5]
        lappend e [list $t $s]
        lappend two [list $t $s $q]
        lappend sw [list $t $q $s]
    }
    write $dir settle_exp.dat "step at 1 us to 1.0, tau 1 us" {time v} $e
    write $dir settle_two.dat "steps at 1 us: slow to 1.0 with tau 1 us, then fast to 0.5 with tau 0.4 us" {time slow fast} $two
    write $dir settle_two_swapped.dat "steps at 1 us: fast to 0.5 with tau 0.4 us, then slow to 1.0 with tau 1 us" {time fast slow} $sw
    set rg {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 20e-9}]
        lappend rg [list $t [ring $t]]
    }
    set kick {}
    foreach r $e {
        lassign $r t v
        if {$t > 10e-6} { set v [expr {$v + 1.0}] }
        lappend kick [list $t $v]
    }
    write $dir settle_kick.dat "step at 1 us to 1.0, tau 1 us, then a jump of +1.0 after 10 us (a tone after the window)" {time v} $kick
    write $dir settle_ring.dat "damped cosine step at 1 us: 1 - exp(-t/1us) cos(2 pi 1MHz t), 20 ns steps" {time v} $rg
    # bad input
    set ch [open [file join $dir empty.dat] w]; puts $ch "# generated by $::cases::gen: no column names, no rows"; close $ch
    set ch [open [file join $dir header_only.dat] w]
    puts $ch "# generated by $::cases::gen: column names, no rows"; puts $ch "frequency T T"; close $ch
    write $dir one_row.dat "a single row" {frequency T T} {{1e3 10.0 -1.0}}
    set ch [open [file join $dir garbled.dat] w]
    puts $ch "# generated by $::cases::gen: a non-numeric field on the third row"
    puts $ch "time v1 v2"
    puts $ch " 0.000000000e+00  1.0  2.0"
    puts $ch " 1.000000000e-06  1.1  2.1"
    puts $ch " 2.000000000e-06  1.2.5  2.2"
    puts $ch " 3.000000000e-06  1.3  2.3"
    close $ch
    set ch [open [file join $dir short_row.dat] w]
    puts $ch "# generated by $::cases::gen: a row with one field missing"
    puts $ch "frequency T T"
    puts $ch " 1.0e+03  100.0  -1.0"
    puts $ch " 1.0e+04  10.0"
    puts $ch " 1.0e+05  1.0  -1.0"
    close $ch
}

# ---- noise shares: ngspice ASCII raw files of one .noise point, typed in by hand (not a simulation).
# Not committed: tests/meas/noiseshare.test writes them into its scratch folder. Gain 4; LNA
# generators 3 and 4 nV at the output, equalizer 12 nV, 27 nV^2 of others (one of them under
# xxtop.xlna., which must not count as the LNA's); onoise 14 nV.
set ::cases::noise_vars {
    frequency frequency inoise_spectrum voltage-density
    onoise.m.xtop.xlna.xota.xm1.msky130_fd_pr__nfet_01v8 voltage-density
    onoise.m.xtop.xlna.xota.xm1.msky130_fd_pr__nfet_01v8.1overf voltage-density
    onoise.m.xtop.xlna.xota.xm1.msky130_fd_pr__nfet_01v8.id voltage-density
    onoise_r.xtop.xlna.xfb.xr1.rbody voltage-density
    onoise_r.xtop.xlna.xfb.xr1.rbody_thermal voltage-density
    onoise.m.xtop.xeq.xota.xm1.msky130_fd_pr__nfet_01v8 voltage-density
    onoise.m.xtop.xeq.xota.xm1.msky130_fd_pr__nfet_01v8.id voltage-density
    onoise.m.xxtop.xlna.xm9.msky130_fd_pr__nfet_01v8 voltage-density
    onoise.m.xxtop.xlna.xm9.msky130_fd_pr__nfet_01v8.id voltage-density
    onoise_r9 voltage-density onoise_r9_thermal voltage-density onoise_spectrum voltage-density
}
set ::cases::noise_values {
    2.000000000000000e+05 3.500000000000000e-09 3.000000000000000e-09 0.000000000000000e+00
    3.000000000000000e-09 4.000000000000000e-09 4.000000000000000e-09 1.200000000000000e-08
    1.200000000000000e-08 3.000000000000000e-09 3.000000000000000e-09 4.242640687119285e-09
    4.242640687119285e-09 1.400000000000000e-08
}
# One raw file: TITLE after the '* ', VALUES in the order of VARS (default noise_vars).
proc ::cases::write_raw {dir name title values {vars {}}} {
    variable noise_vars
    if {![llength $vars]} { set vars $noise_vars }
    set ch [open [file join $dir $name] w]
    puts $ch "Title: * known-answer case for meas/noiseshare.tcl, $title"
    puts $ch "Date: none"
    puts $ch "Plotname: Noise Spectral Density Curves"
    puts $ch "Flags: real"
    puts $ch "No. Variables: [expr {[llength $vars] / 2}]"
    puts $ch "No. Points: 1"
    puts $ch "Variables:"
    set k 0
    foreach {v kind} $vars { puts $ch "\t$k\t$v\t$kind"; incr k }
    puts $ch "Values:"
    puts $ch " 0\t[lindex $values 0]"
    foreach v [lrange $values 1 end] { puts $ch "\t$v" }
    close $ch
}
proc ::cases::write_noise {dir} {
    variable noise_values
    file mkdir $dir
    write_raw $dir noise_known.raw "typed in by hand (not a simulation)" $noise_values
    write_raw $dir noise_unbalanced.raw "typed in by hand: its generators do not add up to onoise_spectrum" \
        [lreplace $noise_values end end 1.600000000000000e-08]
    write_raw $dir noise_garbled.raw "typed in by hand: one value is not a number" \
        [lreplace $noise_values 7 7 1.2e-08x]
    # A second unit under xtop.xlna.xfb. (xr2) whose head and body generators are both zero, as a
    # unit with no signal path would be; the totals still add up to onoise_spectrum.
    variable noise_vars
    set at [lsearch -exact $noise_vars onoise_r9]
    set vars [linsert $noise_vars $at onoise_r.xtop.xlna.xfb.xr2.rbody voltage-density \
                  onoise_r.xtop.xlna.xfb.xr2.rhead voltage-density]
    set values [linsert $noise_values [expr {$at / 2}] 0.000000000000000e+00 0.000000000000000e+00]
    write_raw $dir noise_silent_unit.raw "typed in by hand: a second resistor unit of the LNA's network makes no noise" $values $vars
    # The same unit faint instead of silent: 2e-22 V/rtHz in each generator, as an RC-extracted dummy's
    # two ends on two pieces of vss show; 60 dB under xr1's 4 nV is 4e-12.
    set values [linsert $noise_values [expr {$at / 2}] 2.000000000000000e-22 2.000000000000000e-22]
    write_raw $dir noise_faint_unit.raw "typed in by hand: a second resistor unit of the LNA's network makes next to no noise" $values $vars
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    set dir [file dirname [file normalize [info script]]]
    if {[llength $::argv] > 0} { set dir [lindex $::argv 0] }
    ::cases::write_all $dir
}
