# meas/loop.tcl: phase margin, unity-gain frequency and gain margin of a loop's return ratio.
#
#   tclsh meas/loop.tcl FILE ?-pm NAME? ?-ugf NAME? ?-gm NAME?
#       (defaults pm, ugf_mhz, gm_db)
#
# FILE: ngspice wrdata (wr_singlescale, wr_vecnames) of an .ac run with three columns:
# frequency, re(T), im(T); T is the return ratio, positive real at DC for negative feedback.
# The phase is unwrapped from the first point. At every crossing of |T| = 1 (dB and phase
# interpolated linearly in log f) PM = 180 + phase; with several crossings the worst PM is
# printed with its ugf (MHz). Gain margin: -20 log|T| where the unwrapped phase first reaches
# -180 deg; if it never does, a line `gm_note: phase stays above -180 deg up to F Hz` is printed
# instead of the gm line. |T| that never crosses 1 is an error.
#
# As a library (source it): ::meas::loop::analyse F RE IM -> dict
#   crossings {{f_hz phase_deg pm_deg} ...}, pm, ugf_hz, and gm_db + f180_hz, or fmax_hz when the
#   phase stays above -180; ::meas::loop::measure FILE -> the same dict from a file.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::meas::loop {}

proc ::meas::loop::analyse {f re im} {
    set n [llength $f]
    if {$n < 2} { ::meas::fail "$n row(s): the loop needs at least 2 frequencies" }
    ::meas::check_abscissa $f "frequency" 1
    if {[lindex $f 0] <= 0} { ::meas::fail "frequency must be positive (first row [lindex $f 0])" }
    set pi [expr {acos(-1.0)}]
    set lx {}; set db {}; set ph {}
    set prev_raw {}
    foreach fi $f r $re i $im {
        set m [expr {hypot($r, $i)}]
        if {$m == 0} { ::meas::fail "|T| is zero at $fi Hz" }
        lappend lx [expr {log10($fi)}]
        lappend db [expr {20.0 * log10($m)}]
        set raw [expr {atan2($i, $r) * 180.0 / $pi}]
        if {$prev_raw eq ""} {
            set p $raw
        } else {
            set d [expr {$raw - $prev_raw}]
            set d [expr {$d - 360.0 * round($d / 360.0)}]
            set p [expr {[lindex $ph end] + $d}]
        }
        set prev_raw $raw
        lappend ph $p
    }
    # unity-gain crossings, either direction (a point at exactly 0 dB counts as below)
    set crossings {}
    for {set k 0} {$k < $n - 1} {incr k} {
        set a [lindex $db $k]; set b [lindex $db [expr {$k + 1}]]
        if {($a > 0) != ($b > 0)} {
            set u [expr {(0.0 - $a) / ($b - $a)}]
            set x0 [lindex $lx $k]; set x1 [lindex $lx [expr {$k + 1}]]
            set p0 [lindex $ph $k]; set p1 [lindex $ph [expr {$k + 1}]]
            set fc [expr {pow(10.0, $x0 + $u * ($x1 - $x0))}]
            set pc [expr {$p0 + $u * ($p1 - $p0)}]
            lappend crossings [list $fc $pc [expr {180.0 + $pc}]]
        }
    }
    if {[llength $crossings] == 0} {
        ::meas::fail [format "|T| never crosses 1 between %g and %g Hz (%.3g to %.3g dB)" \
                          [lindex $f 0] [lindex $f end] [lindex $db 0] [lindex $db end]]
    }
    set worst [lindex $crossings 0]
    foreach c $crossings {
        if {[lindex $c 2] < [lindex $worst 2]} { set worst $c }
    }
    set r [dict create crossings $crossings pm [lindex $worst 2] ugf_hz [lindex $worst 0]]
    # gain margin where the phase first reaches -180 deg
    if {[lindex $ph 0] <= -180.0} {
        dict set r gm_db [expr {-[lindex $db 0]}]
        dict set r f180_hz [lindex $f 0]
        return $r
    }
    for {set k 0} {$k < $n - 1} {incr k} {
        set p0 [lindex $ph $k]; set p1 [lindex $ph [expr {$k + 1}]]
        if {$p0 > -180.0 && $p1 <= -180.0} {
            set u [expr {(-180.0 - $p0) / ($p1 - $p0)}]
            set d0 [lindex $db $k]; set d1 [lindex $db [expr {$k + 1}]]
            set x0 [lindex $lx $k]; set x1 [lindex $lx [expr {$k + 1}]]
            dict set r gm_db [expr {-($d0 + $u * ($d1 - $d0))}]
            dict set r f180_hz [expr {pow(10.0, $x0 + $u * ($x1 - $x0))}]
            return $r
        }
    }
    dict set r fmax_hz [lindex $f end]
    return $r
}

proc ::meas::loop::measure {file} {
    set data [::meas::read_wrdata $file]
    ::meas::need_rows $data 2 "the loop"
    return [analyse [::meas::column $data 1] [::meas::column $data 2] [::meas::column $data 3]]
}

proc ::meas::loop::cli {argv} {
    set usage "\nusage: tclsh meas/loop.tcl FILE ?-pm NAME? ?-ugf NAME? ?-gm NAME?"
    set a [::meas::parse_cli $argv {-pm pm -ugf ugf_mhz -gm gm_db} {} $usage]
    foreach o {-pm -ugf -gm} { ::meas::check_name [dict get $a $o] $o }
    set r [measure [dict get $a file]]
    set out [list "[dict get $a -pm] = [::meas::format_value [dict get $r pm]]" \
                 "[dict get $a -ugf] = [::meas::format_value [expr {[dict get $r ugf_hz] / 1e6}]]"]
    if {[dict exists $r gm_db]} {
        lappend out "[dict get $a -gm] = [::meas::format_value [dict get $r gm_db]]"
    } else {
        lappend out [format "gm_note: phase stays above -180 deg up to %g Hz" [dict get $r fmax_hz]]
    }
    return $out
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    ::meas::cli_main ::meas::loop::cli $::argv
}
