# meas/hd3.tcl: second and third harmonic and fundamental swing by a single-bin DFT over whole periods.
#
#   tclsh meas/hd3.tcl FILE -f0 HZ -from T0 -periods N ?-col K? ?-hd3 NAME? ?-hd2 NAME? ?-vpp NAME?
#       (defaults col 2, hd3_dbc, hd2_dbc, vout_vpp)
#
# FILE: ngspice wrdata (wr_singlescale, wr_vecnames) of a .tran run, column 1 time. Column K is
# resampled by linear interpolation onto a uniform grid of exactly N periods of f0 from T0
# (rectangular window, whole periods: no leakage), at least 1024 points a period and at least 4
# points per data row, so that the resampling adds less than -80 dBc. X_h is the DFT bin at h f0,
# scaled to the harmonic's amplitude:
#   hd3_dbc = 20 log10(|X3|/|X1|), hd2_dbc = 20 log10(|X2|/|X1|), vout_vpp = 2 |X1|.
# A window that runs past the data is an error.
#
# As a library: ::meas::hd3::analyse T X F0 T0 N -> dict x1 x2 x3 (amplitudes), hd2_dbc, hd3_dbc,
#   vpp, points; ::meas::hd3::measure FILE F0 T0 N ?K? -> the same from a file.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::meas::hd3 {
    variable min_per_period 1024
    variable max_points 2097152
}

proc ::meas::hd3::analyse {t x f0 t0 periods} {
    variable min_per_period
    variable max_points
    if {!($f0 > 0)} { ::meas::fail "-f0 must be positive (got $f0)" }
    if {![string is integer -strict $periods] || $periods < 1} {
        ::meas::fail "-periods must be a positive whole number (got $periods)"
    }
    set ys [::meas::window $t $x $f0 $t0 $periods $min_per_period $max_points]
    set m [llength $ys]
    # single-bin DFT at f0, 2 f0, 3 f0 (bin h*N of an M-point window of N periods)
    set pi [expr {acos(-1.0)}]
    set r [dict create points $m]
    foreach h {1 2 3} {
        set w [expr {2.0 * $pi * $h * $periods / $m}]
        set re 0.0; set im 0.0
        set j 0
        foreach y $ys {
            set a [expr {$w * $j}]
            set re [expr {$re + $y * cos($a)}]
            set im [expr {$im - $y * sin($a)}]
            incr j
        }
        dict set r x$h [expr {2.0 * hypot($re, $im) / $m}]
    }
    set x1 [dict get $r x1]
    if {$x1 == 0} { ::meas::fail "no fundamental at $f0 Hz (|X1| = 0)" }
    foreach h {2 3} {
        if {[dict get $r x$h] == 0} { ::meas::fail "harmonic $h is exactly zero: its dBc is -inf" }
        dict set r hd${h}_dbc [expr {20.0 * log10([dict get $r x$h] / $x1)}]
    }
    dict set r vpp [expr {2.0 * $x1}]
    return $r
}

proc ::meas::hd3::measure {file f0 t0 periods {col 2}} {
    set data [::meas::read_wrdata $file]
    ::meas::need_rows $data 2 "the DFT"
    set x [::meas::column $data $col]
    return [analyse [::meas::column $data 1] $x $f0 $t0 $periods]
}

proc ::meas::hd3::cli {argv} {
    set usage "\nusage: tclsh meas/hd3.tcl FILE -f0 HZ -from T0 -periods N ?-col K? ?-hd3 NAME? ?-hd2 NAME? ?-vpp NAME?"
    set a [::meas::parse_cli $argv {-f0 {} -from {} -periods {} -col 2 -hd3 hd3_dbc -hd2 hd2_dbc -vpp vout_vpp} {} $usage]
    foreach o {-f0 -from -periods} {
        if {[dict get $a $o] eq ""} { ::meas::fail "option $o is required$usage" }
    }
    foreach o {-hd3 -hd2 -vpp} { ::meas::check_name [dict get $a $o] $o }
    set f0 [::meas::number [dict get $a -f0] -f0]
    set t0 [::meas::number [dict get $a -from] -from]
    set np [dict get $a -periods]
    if {![string is integer -strict $np] || $np < 1} { ::meas::fail "-periods: '$np' is not a positive whole number" }
    set r [measure [dict get $a file] $f0 $t0 $np [dict get $a -col]]
    return [list "[dict get $a -hd3] = [::meas::format_value [dict get $r hd3_dbc]]" \
                 "[dict get $a -hd2] = [::meas::format_value [dict get $r hd2_dbc]]" \
                 "[dict get $a -vpp] = [::meas::format_value [dict get $r vpp]]"]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    ::meas::cli_main ::meas::hd3::cli $::argv
}
