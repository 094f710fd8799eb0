# model/mtpr.tcl: the missing-tone power ratio of a multitone record, by single-bin DFTs over whole
# periods of its tone grid.
#
#   tclsh model/mtpr.tcl FILE -grid HZ -from T0 -periods N -kmin K1 -kmax K2 -hole KH ?-col K?
#
# FILE: ngspice wrdata (wr_singlescale, wr_vecnames) of a .tran run, column 1 time. The record is
# tones at k x grid for every whole k from K1 to K2 except the empty one, KH. Column K (default 2) is
# resampled by linear interpolation onto a uniform grid of exactly N periods of the grid (1/grid
# each) from T0 (rectangular window, whole periods: every tone and every product of tones sits on a
# bin), at least 1024 points a period and at least 4 points per data row. Bin b of the window is
# b/(N/grid) Hz, so tone k is bin k N. Each bin's amplitude (2 |X_b| / M) comes from Goertzel's
# recurrence. Prints:
#   mtpr_db    10 log10(mean over the tones of A_k^2 / A_hole^2): the mean tone power over the
#              power in the empty bin
#   floor_db   10 log10(mean tone power / mean power of the off-grid bins inside K1..K2): the bins
#              between the grid's (N >= 2), where no product of the tones can fall, so that what
#              they hold is the record's own error (settling left over, the simulator's steps);
#              an mtpr_db near floor_db is the record's floor, not the circuit's
#   spread_db  20 log10(largest / smallest tone amplitude)
#   vpp        largest minus smallest sample in the window (the resampled record)
#   crest      largest |sample - mean| over the window's rms about its mean
# A window that runs past the data, a hole outside K1..K2, N < 2, or an empty bin or off-grid bins
# that hold exactly nothing (an infinite ratio) is an error.
#
# As a library: ::meas::mtpr::analyse T X GRID T0 N K1 K2 KH -> dict mtpr_db floor_db spread_db
#   vpp crest tones (k -> amplitude) hole (amplitude) floor (rms amplitude of the off-grid bins)
#   points; ::meas::mtpr::measure FILE GRID T0 N K1 K2 KH ?COL? -> the same from a file.
package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] meas wrdata.tcl]

namespace eval ::meas::mtpr {
    variable min_per_period 1024
    variable max_points 4194304
}


# Amplitude of bin B of the M samples YS (Goertzel): 2 |X_B| / M.
proc ::meas::mtpr::bin {ys m b} {
    set w [expr {2.0 * acos(-1.0) * $b / $m}]
    set c [expr {2.0 * cos($w)}]
    set s1 0.0; set s2 0.0
    foreach y $ys {
        set s [expr {$y + $c * $s1 - $s2}]
        set s2 $s1
        set s1 $s
    }
    set p [expr {$s1 * $s1 + $s2 * $s2 - $c * $s1 * $s2}]
    return [expr {2.0 * sqrt(max($p, 0.0)) / $m}]
}

proc ::meas::mtpr::whole {v what} {
    if {![string is integer -strict $v]} { ::meas::fail "$what must be a whole number (got $v)" }
    return $v
}

proc ::meas::mtpr::analyse {t x grid t0 periods kmin kmax hole} {
    variable min_per_period
    variable max_points
    if {!($grid > 0)} { ::meas::fail "-grid must be positive (got $grid)" }
    foreach {v what} [list $periods -periods $kmin -kmin $kmax -kmax $hole -hole] { whole $v $what }
    if {$periods < 2} { ::meas::fail "-periods must be at least 2, so that off-grid bins measure the floor (got $periods)" }
    if {$kmin < 1 || $kmax <= $kmin} { ::meas::fail "the tones run from -kmin $kmin to -kmax $kmax: need 1 <= kmin < kmax" }
    if {$hole <= $kmin || $hole >= $kmax} { ::meas::fail "the empty tone $hole is not inside $kmin..$kmax" }
    set ys [::meas::window $t $x $grid $t0 $periods $min_per_period $max_points]
    set m [llength $ys]

    set tones [dict create]
    set sum 0.0
    set lo Inf; set hi 0.0
    for {set k $kmin} {$k <= $kmax} {incr k} {
        if {$k == $hole} continue
        set a [bin $ys $m [expr {$k * $periods}]]
        dict set tones $k $a
        set sum [expr {$sum + $a * $a}]
        set lo [expr {min($lo, $a)}]; set hi [expr {max($hi, $a)}]
    }
    set mean [expr {$sum / [dict size $tones]}]
    if {$lo == 0} { ::meas::fail "a tone's bin is exactly zero: the record has no tone there" }
    set ah [bin $ys $m [expr {$hole * $periods}]]
    if {$ah == 0} { ::meas::fail "the empty bin holds exactly nothing: its ratio is infinite" }
    set fsum 0.0; set nf 0
    for {set b [expr {$kmin * $periods + 1}]} {$b < $kmax * $periods} {incr b} {
        if {$b % $periods == 0} continue
        set a [bin $ys $m $b]
        set fsum [expr {$fsum + $a * $a}]
        incr nf
    }
    set fpow [expr {$fsum / $nf}]
    set r [dict create points $m tones $tones hole $ah floor [expr {sqrt($fpow)}]]
    dict set r mtpr_db [expr {10.0 * log10($mean / ($ah * $ah))}]
    if {$fpow == 0} { ::meas::fail "the off-grid bins hold exactly nothing: the floor's ratio is infinite" }
    dict set r floor_db [expr {10.0 * log10($mean / $fpow)}]
    dict set r spread_db [expr {20.0 * log10($hi / $lo)}]
    # level of the window: peak to peak, and crest about the mean
    set mx -Inf; set mn Inf; set s 0.0
    foreach y $ys { set mx [expr {max($mx, $y)}]; set mn [expr {min($mn, $y)}]; set s [expr {$s + $y}] }
    set avg [expr {$s / $m}]
    set ss 0.0; set pk 0.0
    foreach y $ys { set d [expr {$y - $avg}]; set ss [expr {$ss + $d * $d}]; set pk [expr {max($pk, abs($d))}] }
    set rms [expr {sqrt($ss / $m)}]
    dict set r vpp [expr {$mx - $mn}]
    dict set r vrms $rms
    dict set r crest [expr {$rms > 0 ? $pk / $rms : 0.0}]
    return $r
}

proc ::meas::mtpr::measure {file grid t0 periods kmin kmax hole {col 2}} {
    set data [::meas::read_wrdata $file]
    ::meas::need_rows $data 2 "the DFT"
    set x [::meas::column $data $col]
    return [analyse [::meas::column $data 1] $x $grid $t0 $periods $kmin $kmax $hole]
}

proc ::meas::mtpr::cli {argv} {
    set usage "\nusage: tclsh model/mtpr.tcl FILE -grid HZ -from T0 -periods N -kmin K1 -kmax K2 -hole KH ?-col K?"
    set a [::meas::parse_cli $argv {-grid {} -from {} -periods {} -kmin {} -kmax {} -hole {} -col 2} {} $usage]
    foreach o {-grid -from -periods -kmin -kmax -hole} {
        if {[dict get $a $o] eq ""} { ::meas::fail "option $o is required$usage" }
    }
    set grid [::meas::number [dict get $a -grid] -grid]
    set t0 [::meas::number [dict get $a -from] -from]
    set r [measure [dict get $a file] $grid $t0 [dict get $a -periods] [dict get $a -kmin] \
               [dict get $a -kmax] [dict get $a -hole] [dict get $a -col]]
    set out {}
    foreach k {mtpr_db floor_db spread_db vpp crest} {
        lappend out "$k = [::meas::format_value [dict get $r $k]]"
    }
    return $out
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    ::meas::cli_main ::meas::mtpr::cli $::argv
}
