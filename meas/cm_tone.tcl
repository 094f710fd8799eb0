# meas/cm_tone.tcl: the largest product of a tone and a common-mode tone, by single-bin DFTs over
# whole periods of the common-mode tone.
#
#   tclsh meas/cm_tone.tcl FILE -f0 HZ -fcm HZ -from T0 -periods N -fmax HZ ?-col K?
#
# FILE: ngspice wrdata (wr_singlescale, wr_vecnames) of a .tran run, column 1 time. The record holds a
# tone at f0 (the differential signal) and whatever a common-mode tone at fcm has made of it; f0 must
# be a whole multiple n of fcm, so that every product of the two, m f0 +- k fcm, and every harmonic
# of fcm lies on the grid k fcm. Column K (default 2) is resampled onto exactly N periods of fcm
# from T0 by meas/wrdata.tcl's ::meas::window (at least 1024 points a period of fcm and 4 a data
# row inside the window); each bin's amplitude (2 |X_b| / M) is model/mtpr.tcl's single-bin DFT
# (Goertzel's recurrence). Bin b of the window is b fcm / N, so grid line k is bin k N.
# The bins read: every k fcm for k = 1 .. floor(fmax / fcm) except k = n, the tone's own. With
# f0 = 200 kHz, fcm = 50 kHz and fmax = 1.1 MHz these are 50, 100, 150, 250, 300, ..., 1100 kHz
# (21 bins): the tone's sidebands 200 +- 50, 100, 150 kHz, its harmonics 400 to 1000 kHz and their
# sidebands, and the common-mode tone's own harmonics (50, 100, 150 kHz ...) appearing at the
# output; DC is not read. Prints:
#   prod_dbc   20 log10(largest of those amplitudes / the tone's)
#   prod_khz   the frequency of that largest product, in kHz
#   vout_vpp   the tone's level, 2 x its amplitude (peak to peak of the tone alone)
#   floor_dbc  20 log10(rms amplitude of the off-grid bins, 1 .. kmax N not on the grid / the
#              tone's): where no product can fall, so what they hold is the record's own error
#              (settling left over, the simulator's steps); a prod_dbc near floor_dbc is the
#              record's, not the circuit's
# A window that runs past the data, f0 not a whole multiple of fcm, fmax under the first product,
# N < 2, or a tone or products that are exactly zero is an error.
#
# As a library: ::meas::cm_tone::analyse T X F0 FCM T0 N FMAX -> dict prod_dbc prod_hz vpp
#   floor_dbc tone (amplitude) bins (k -> amplitude) points; ::meas::cm_tone::measure FILE F0 FCM
#   T0 N FMAX ?COL? -> the same from a file.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] model mtpr.tcl]

namespace eval ::meas::cm_tone {
    variable min_per_period 1024
    variable max_points 4194304
}

proc ::meas::cm_tone::analyse {t x f0 fcm t0 periods fmax} {
    variable min_per_period
    variable max_points
    foreach {v what} [list $f0 -f0 $fcm -fcm $fmax -fmax] {
        if {!($v > 0)} { ::meas::fail "$what must be positive (got $v)" }
    }
    if {![string is integer -strict $periods] || $periods < 2} {
        ::meas::fail "-periods must be a whole number of at least 2, so that off-grid bins measure the floor (got $periods)"
    }
    set n [expr {round($f0 / $fcm)}]
    if {$n < 1 || abs($f0 - $n * $fcm) > 1e-9 * $f0} {
        ::meas::fail "-f0 $f0 is not a whole multiple of -fcm $fcm: the products would fall between the bins"
    }
    set kmax [expr {int(floor($fmax / $fcm * (1.0 + 1e-12)))}]
    if {$kmax < 1 || ($kmax == 1 && $n == 1)} {
        ::meas::fail "-fmax $fmax leaves no product bin (the grid's first line is $fcm Hz)"
    }
    if {2 * $kmax >= $min_per_period} { ::meas::fail "-fmax $fmax is past the resampled grid's Nyquist frequency" }
    set ys [::meas::window $t $x $fcm $t0 $periods $min_per_period $max_points]
    set m [llength $ys]
    set bins [dict create]
    for {set k 1} {$k <= $kmax} {incr k} {
        dict set bins $k [::meas::mtpr::bin $ys $m [expr {$k * $periods}]]
    }
    if {$n > $kmax} {
        set tone [::meas::mtpr::bin $ys $m [expr {$n * $periods}]]
    } else {
        set tone [dict get $bins $n]
    }
    if {$tone == 0} { ::meas::fail "no tone at $f0 Hz (its bin is exactly zero)" }
    set big -1.0; set kbig 0
    dict for {k a} $bins {
        if {$k == $n} continue
        if {$a > $big} { set big $a; set kbig $k }
    }
    if {$big == 0} { ::meas::fail "every product bin is exactly zero: the ratio is -inf" }
    set fsum 0.0; set nf 0
    for {set b 1} {$b < $kmax * $periods} {incr b} {
        if {$b % $periods == 0} continue
        set a [::meas::mtpr::bin $ys $m $b]
        set fsum [expr {$fsum + $a * $a}]
        incr nf
    }
    if {$fsum == 0} { ::meas::fail "the off-grid bins hold exactly nothing: the floor is -inf" }
    set r [dict create points $m tone $tone bins $bins]
    dict set r prod_dbc [expr {20.0 * log10($big / $tone)}]
    dict set r prod_hz [expr {$kbig * $fcm}]
    dict set r vpp [expr {2.0 * $tone}]
    dict set r floor_dbc [expr {20.0 * log10(sqrt($fsum / $nf) / $tone)}]
    return $r
}

proc ::meas::cm_tone::measure {file f0 fcm t0 periods fmax {col 2}} {
    set data [::meas::read_wrdata $file]
    ::meas::need_rows $data 2 "the DFT"
    set x [::meas::column $data $col]
    return [analyse [::meas::column $data 1] $x $f0 $fcm $t0 $periods $fmax]
}

proc ::meas::cm_tone::cli {argv} {
    set usage "\nusage: tclsh meas/cm_tone.tcl FILE -f0 HZ -fcm HZ -from T0 -periods N -fmax HZ ?-col K?"
    set a [::meas::parse_cli $argv {-f0 {} -fcm {} -from {} -periods {} -fmax {} -col 2} {} $usage]
    foreach o {-f0 -fcm -from -periods -fmax} {
        if {[dict get $a $o] eq ""} { ::meas::fail "option $o is required$usage" }
    }
    set f0 [::meas::number [dict get $a -f0] -f0]
    set fcm [::meas::number [dict get $a -fcm] -fcm]
    set t0 [::meas::number [dict get $a -from] -from]
    set fmax [::meas::number [dict get $a -fmax] -fmax]
    set np [dict get $a -periods]
    if {![string is integer -strict $np]} { ::meas::fail "-periods: '$np' is not a whole number" }
    set r [measure [dict get $a file] $f0 $fcm $t0 $np $fmax [dict get $a -col]]
    return [list "prod_dbc = [::meas::format_value [dict get $r prod_dbc]]" \
                 "prod_khz = [::meas::format_value [expr {[dict get $r prod_hz] / 1e3}]]" \
                 "vout_vpp = [::meas::format_value [dict get $r vpp]]" \
                 "floor_dbc = [::meas::format_value [dict get $r floor_dbc]]"]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    ::meas::cli_main ::meas::cm_tone::cli $::argv
}
