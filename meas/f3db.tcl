# meas/f3db.tcl: the -3 dB frequency of a response, after any peaking.
#
#   tclsh meas/f3db.tcl FILE ?-ref HZ? ?-name NAME?      (default name f3db_mhz)
#
# FILE: ngspice wrdata (wr_singlescale, wr_vecnames) of an .ac run: frequency, re(H), im(H).
# The reference is |H| at -ref HZ (interpolated linearly in log f on dB; default: the first row).
# Result: the first frequency above the reference where |H| falls through the reference minus
# 3.0103 dB (10 log10 2), interpolated in log f on dB, printed in MHz. Scanning upward from the
# reference, a peak above the reference is passed over: only a falling crossing counts.
# A response that never falls that far is an error.
#
# As a library: ::meas::f3db::analyse F RE IM ?REF_HZ? -> dict f3db_hz, ref_hz, ref_db;
#   ::meas::f3db::measure FILE ?REF_HZ? -> the same from a file.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::meas::f3db {}

proc ::meas::f3db::analyse {f re im {ref {}}} {
    set n [llength $f]
    if {$n < 2} { ::meas::fail "$n row(s): the -3 dB search needs at least 2 frequencies" }
    ::meas::check_abscissa $f "frequency" 1
    if {[lindex $f 0] <= 0} { ::meas::fail "frequency must be positive (first row [lindex $f 0])" }
    set lx {}; set db {}
    foreach fi $f r $re i $im {
        set m [expr {hypot($r, $i)}]
        if {$m == 0} { ::meas::fail "|H| is zero at $fi Hz" }
        lappend lx [expr {log10($fi)}]
        lappend db [expr {20.0 * log10($m)}]
    }
    if {$ref eq ""} { set ref [lindex $f 0] }
    if {!($ref >= [lindex $f 0] && $ref <= [lindex $f end])} {
        ::meas::fail [format "reference %g Hz is outside the data (%g to %g Hz)" $ref [lindex $f 0] [lindex $f end]]
    }
    set lref [expr {log10($ref)}]
    set dref [::meas::interp $lx $db $lref]
    set target [expr {$dref - 10.0 * log10(2.0)}]
    # points from the reference upward
    set px [list $lref]; set pd [list $dref]
    foreach x $lx d $db {
        if {$x > $lref} { lappend px $x; lappend pd $d }
    }
    for {set k 0} {$k < [llength $px] - 1} {incr k} {
        set a [lindex $pd $k]; set b [lindex $pd [expr {$k + 1}]]
        if {$a > $target && $b <= $target} {
            set u [expr {($target - $a) / ($b - $a)}]
            set x0 [lindex $px $k]; set x1 [lindex $px [expr {$k + 1}]]
            return [dict create f3db_hz [expr {pow(10.0, $x0 + $u * ($x1 - $x0))}] ref_hz $ref ref_db $dref]
        }
    }
    ::meas::fail [format "|H| never falls 3.0103 dB below its reference (%.4g dB at %g Hz) up to %g Hz" \
                      $dref $ref [lindex $f end]]
}

proc ::meas::f3db::measure {file {ref {}}} {
    set data [::meas::read_wrdata $file]
    ::meas::need_rows $data 2 "the -3 dB search"
    return [analyse [::meas::column $data 1] [::meas::column $data 2] [::meas::column $data 3] $ref]
}

proc ::meas::f3db::cli {argv} {
    set usage "\nusage: tclsh meas/f3db.tcl FILE ?-ref HZ? ?-name NAME?"
    set a [::meas::parse_cli $argv {-ref {} -name f3db_mhz} {} $usage]
    ::meas::check_name [dict get $a -name] -name
    set ref [dict get $a -ref]
    if {$ref ne ""} {
        set ref [::meas::number $ref -ref]
        if {!($ref > 0)} { ::meas::fail "-ref must be positive (got $ref)" }
    }
    set r [measure [dict get $a file] $ref]
    return [list "[dict get $a -name] = [::meas::format_value [expr {[dict get $r f3db_hz] / 1e6}]]"]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    ::meas::cli_main ::meas::f3db::cli $::argv
}
