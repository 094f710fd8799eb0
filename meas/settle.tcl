# meas/settle.tcl: settling time of one or more columns of a transient run, after T0.
#
#   tclsh meas/settle.tcl FILE -t0 T0 ?-to T1? -name NAME -band {COL TARGET TOL} ?-band {COL TARGET TOL} ...?
#
# FILE: ngspice wrdata (wr_singlescale, wr_vecnames) of a .tran run, column 1 time.
# COL: a column number (1-based) or a column name. TARGET: a number, or `final` (the column's
# value at the window's end). TOL: absolute (0.02) or relative to |TARGET| ('5%').
# Result: the time after T0 from which every banded column stays inside its band to the end of the
# window, in microseconds. The window is T0 to T1 (-to; default the end of the data): what follows
# T1 (a test tone, say) is not looked at, and the value at T1 is interpolated. Each column's last
# entry into its band is interpolated linearly between the last sample outside and the next one
# (on the band edge it crosses); the value at T0 itself is interpolated. A column that never
# leaves its band after T0 gives 0; a column that ends the window outside its band is an error
# ('never settles').
#
# As a library: ::meas::settle::analyse T COLUMNS BANDS T0 ?LABELS? ?T1? -> dict t_s (seconds
#   after T0) and per_band {{t_s target tol} ...}; COLUMNS is a list of value lists, BANDS a list of
#   {TARGET TOL} in the same order. ::meas::settle::measure FILE T0 BANDS -> the same from a file,
#   BANDS as given on the command line ({COL TARGET TOL} ...), ?T1? as in analyse.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::meas::settle {}

# Target and absolute tolerance of one band; FINAL is the column's value at the window's end.
proc ::meas::settle::band_limits {final target tol label} {
    if {$target eq "final"} {
        set tv $final
    } else {
        set tv [::meas::number $target "$label target"]
    }
    if {[regexp {^(.*)%$} $tol -> pct]} {
        set p [::meas::number $pct "$label tolerance"]
        set tl [expr {abs($tv) * $p / 100.0}]
    } else {
        set tl [::meas::number $tol "$label tolerance"]
    }
    if {!($tl > 0)} { ::meas::fail "$label: the tolerance must be positive (got $tol around $tv)" }
    return [list $tv $tl]
}

# Seconds after T0 from which XS stays within TV +- TL up to T1 (T non-decreasing, T0 < T1 inside the data).
proc ::meas::settle::one {t xs tv tl t0 t1 label} {
    set pt [list $t0]
    set px [list [::meas::interp $t $xs $t0]]
    foreach ti $t xi $xs {
        if {$ti > $t0 && $ti < $t1} { lappend pt $ti; lappend px $xi }
    }
    lappend pt $t1
    lappend px [::meas::interp $t $xs $t1]
    set last -1
    set k 0
    foreach xi $px {
        if {abs($xi - $tv) > $tl} { set last $k }
        incr k
    }
    if {$last < 0} { return 0.0 }
    if {$last == [llength $px] - 1} {
        ::meas::fail [format "%s never settles: it ends at %g at %g s, outside %g +- %g" $label [lindex $px end] $t1 $tv $tl]
    }
    set xa [lindex $px $last]; set xb [lindex $px [expr {$last + 1}]]
    set ta [lindex $pt $last]; set tb [lindex $pt [expr {$last + 1}]]
    set edge [expr {$xa > $tv ? $tv + $tl : $tv - $tl}]
    if {$xb == $xa || $tb == $ta} {
        set ts $tb
    } else {
        set ts [expr {$ta + ($edge - $xa) / ($xb - $xa) * ($tb - $ta)}]
    }
    return [expr {$ts - $t0}]
}

proc ::meas::settle::analyse {t columns bands t0 {labels {}} {t1 {}}} {
    set n [llength $t]
    if {$n < 2} { ::meas::fail "$n row(s): settling needs at least 2 time points" }
    ::meas::check_abscissa $t "time" 0
    if {[llength $bands] == 0} { ::meas::fail "no band given (-band {COL TARGET TOL})" }
    if {!($t0 >= [lindex $t 0] && $t0 < [lindex $t end])} {
        ::meas::fail [format "t0 %g s is outside the data (%g to %g s)" $t0 [lindex $t 0] [lindex $t end]]
    }
    if {$t1 eq ""} { set t1 [lindex $t end] }
    if {!($t1 > $t0 && $t1 <= [lindex $t end])} {
        ::meas::fail [format "the window's end (-to) %g s must lie after t0 %g s and within the data (to %g s)" $t1 $t0 [lindex $t end]]
    }
    set worst 0.0
    set per {}
    set i 0
    foreach xs $columns b $bands {
        set label [lindex $labels $i]
        if {$label eq ""} { set label "band [expr {$i + 1}]" }
        lassign [band_limits [::meas::interp $t $xs $t1] {*}$b $label] tv tl
        set ts [one $t $xs $tv $tl $t0 $t1 $label]
        lappend per [list $ts $tv $tl]
        if {$ts > $worst} { set worst $ts }
        incr i
    }
    return [dict create t_s $worst per_band $per]
}

proc ::meas::settle::measure {file t0 bands {t1 {}}} {
    set data [::meas::read_wrdata $file]
    ::meas::need_rows $data 2 "settling"
    set columns {}; set bl {}; set labels {}
    foreach b $bands {
        # {COL TARGET TOL} may arrive with its braces: one word holding three
        if {![catch {llength $b} nb] && $nb == 1} { set b [lindex $b 0] }
        if {[catch {llength $b} nb] || $nb != 3} {
            ::meas::fail "-band '$b' must be three words: COL TARGET TOL"
        }
        lassign $b col target tol
        lappend columns [::meas::column $data $col]
        lappend bl [list $target $tol]
        lappend labels "column $col"
    }
    return [analyse [::meas::column $data 1] $columns $bl $t0 $labels $t1]
}

proc ::meas::settle::cli {argv} {
    set usage "\nusage: tclsh meas/settle.tcl FILE -t0 T0 ?-to T1? -name NAME -band {COL TARGET TOL} ?-band ...?"
    set a [::meas::parse_cli $argv {-t0 {} -to {} -name {}} {-band} $usage]
    foreach o {-t0 -name} {
        if {[dict get $a $o] eq ""} { ::meas::fail "option $o is required$usage" }
    }
    if {[llength [dict get $a -band]] == 0} { ::meas::fail "at least one -band is required$usage" }
    ::meas::check_name [dict get $a -name] -name
    set t0 [::meas::number [dict get $a -t0] -t0]
    set t1 [dict get $a -to]
    if {$t1 ne ""} { set t1 [::meas::number $t1 -to] }
    set r [measure [dict get $a file] $t0 [dict get $a -band] $t1]
    return [list "[dict get $a -name] = [::meas::format_value [expr {[dict get $r t_s] * 1e6}]]"]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    ::meas::cli_main ::meas::settle::cli $::argv
}
