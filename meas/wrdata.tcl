# meas/wrdata.tcl: what the measurement procedures in meas/ share.
#
#   ::meas::read_wrdata FILE       reads an ngspice wrdata file written with `set wr_singlescale`
#                                  and `set wr_vecnames`: a first line of column names, then rows
#                                  of whitespace-separated numbers; lines starting with # are
#                                  comments. Returns a dict {file names rows}.
#   ::meas::column DATA COL        one column as a list; COL is a 1-based index or a column name.
#   ::meas::spice_lines FILE       a SPICE netlist's lines, continuation lines ('+') joined to the
#                                  line before.
#   ::meas::no_nodesets LINES      LINES (as spice_lines gives them) without their .nodeset lines: the
#                                  benches' starting points name the transistor OTAs' inner nodes,
#                                  which the OTA model's cells lack, and ngspice stops on a .nodeset
#                                  of a missing node whose value is an expression.
#   ::meas::resample T X T0 TW M   X(T) linearly interpolated onto M evenly spaced points of the window
#                                  [T0, T0 + TW) (T non-decreasing; the window inside it).
#   ::meas::window T X F T0 N MIN MAX   the samples of N whole periods of F from T0 for a DFT: checks
#                                  the data (at least 2 rows, time non-decreasing) and that the
#                                  window lies inside it, then resamples onto at least MIN points a
#                                  period and 4 per data row inside the window, at most MAX.
#   ::meas::fail MESSAGE           raises a measurement error (the CLI prints "Error: MESSAGE").
#   ::meas::cli_main PROC ARGV     runs a script's command-line body: prints its `name = number`
#                                  lines, or one line `Error: <what>` and exits 1.
#
# Any bad input is an error, never a default or a zero.
package require Tcl 8.6

namespace eval ::meas {}

proc ::meas::fail {msg} {
    return -code error -errorcode MEAS $msg
}

# A decimal number as ngspice writes it (no hex, no NaN, no Inf).
proc ::meas::is_number {s} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s]} { return 0 }
    set v [expr {double($s)}]
    return [expr {$v == $v && abs($v) < Inf}]
}

# An option's numeric value, or an error naming the option.
proc ::meas::number {s what} {
    if {![is_number $s]} { fail "$what: '$s' is not a number" }
    return [expr {double($s)}]
}

# A SPICE netlist's lines, continuation lines ('+') joined to the line before.
proc ::meas::spice_lines {path} {
    if {[catch {open $path r} stream]} { fail "cannot read $path" }
    set lines {}
    foreach line [split [read $stream] "\n"] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    close $stream
    return $lines
}

proc ::meas::no_nodesets {lines} {
    return [lsearch -all -inline -not -regexp $lines {(?i)^\s*\.nodeset\s}]
}

proc ::meas::read_wrdata {file} {
    if {$file eq ""} { fail "no input file given" }
    if {![file exists $file]} { fail "no such file: $file" }
    if {![file isfile $file] || ![file readable $file]} { fail "can't read $file" }
    set ch [open $file r]
    set text [read $ch]
    close $ch
    set names {}
    set rows {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $names] == 0} {
            foreach w $fields {
                if {[is_number $w]} {
                    fail "$file: line $lineno: expected the column names (set wr_vecnames), found the number '$w'"
                }
            }
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            fail "$file: line $lineno: [llength $fields] fields, but the header names [llength $names] columns"
        }
        set row {}
        foreach w $fields {
            if {![is_number $w]} { fail "$file: line $lineno: not a number: '$w'" }
            lappend row [expr {double($w)}]
        }
        lappend rows $row
    }
    if {[llength $names] == 0} { fail "$file: empty (no column names and no rows)" }
    if {[llength $rows] == 0} { fail "$file: no rows after the column names" }
    return [dict create file $file names $names rows $rows]
}

# 0-based index of COL (1-based number or column name; a name takes its first match).
proc ::meas::col_index {data col} {
    set names [dict get $data names]
    set n [llength $names]
    if {[string is integer -strict $col]} {
        if {$col < 1 || $col > $n} {
            fail "[dict get $data file]: column $col isn't there (the file has $n columns: $names)"
        }
        return [expr {$col - 1}]
    }
    set i [lsearch -exact $names $col]
    if {$i < 0} { fail "[dict get $data file]: no column named '$col' (columns: $names)" }
    return $i
}

proc ::meas::column {data col} {
    set i [col_index $data $col]
    set out {}
    foreach row [dict get $data rows] { lappend out [lindex $row $i] }
    return $out
}

proc ::meas::need_rows {data n what} {
    set have [llength [dict get $data rows]]
    if {$have < $n} { fail "[dict get $data file]: $have row(s), $what needs at least $n" }
}

# Strictly increasing (frequency) or non-decreasing (time) abscissa.
proc ::meas::check_abscissa {xs what strict} {
    set prev {}
    set i 0
    foreach x $xs {
        incr i
        if {$prev ne ""} {
            if {$x < $prev || ($strict && $x == $prev)} {
                fail "$what is not [expr {$strict ? {increasing} : {non-decreasing}}] at row $i ($prev then $x)"
            }
        }
        set prev $x
    }
}

# Linear interpolation of ys at x, xs non-decreasing, x inside [first, last].
proc ::meas::interp {xs ys x} {
    set n [llength $xs]
    if {$x <= [lindex $xs 0]} { return [lindex $ys 0] }
    for {set k 1} {$k < $n} {incr k} {
        set xk [lindex $xs $k]
        if {$xk >= $x} {
            set xa [lindex $xs [expr {$k - 1}]]
            set ya [lindex $ys [expr {$k - 1}]]
            set yb [lindex $ys $k]
            if {$xk == $xa} { return $yb }
            return [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xk - $xa)}]
        }
    }
    return [lindex $ys end]
}

# Parse "FILE ?-opt value ...?". DEFAULTS is a dict option -> default value ("" when the option
# has no default and may be absent); options listed in REPEAT collect their values in a list.
proc ::meas::parse_cli {argv defaults {repeat {}} {usage {}}} {
    set opts $defaults
    foreach r $repeat { dict set opts $r {} }
    set file ""
    set i 0
    set n [llength $argv]
    while {$i < $n} {
        set a [lindex $argv $i]
        if {[string index $a 0] eq "-" && [string length $a] > 1} {
            if {![dict exists $opts $a]} {
                fail "unknown option $a (known: [join [dict keys $opts] {, }])$usage"
            }
            if {$i + 1 >= $n} { fail "option $a needs a value$usage" }
            incr i
            set v [lindex $argv $i]
            # a braced value split by a shell ({2 final 5%} unquoted): join its words again
            while {[string index $v 0] eq "\{" && ![info complete $v] && $i + 1 < $n} {
                incr i
                append v " " [lindex $argv $i]
            }
            if {[string index $v 0] eq "\{" && ![info complete $v]} { fail "option $a: unbalanced braces in '$v'$usage" }
            if {$a in $repeat} { dict lappend opts $a $v } else { dict set opts $a $v }
            incr i
        } else {
            if {$file ne ""} { fail "more than one input file ($file, $a)$usage" }
            set file $a
            incr i
        }
    }
    if {$file eq ""} { fail "no input file given$usage" }
    dict set opts file $file
    return $opts
}

# An output name: one word, no '='.
proc ::meas::check_name {name what} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} { fail "$what: '$name' is not a valid figure name" }
    return $name
}

proc ::meas::format_value {v} {
    return [format %.6g $v]
}

# Run PROC ARGV; it returns lines to print. On any error print "Error: ..." and exit 1.
proc ::meas::cli_main {proc argv} {
    if {[catch {$proc $argv} lines]} {
        set msg [lindex [split $lines \n] 0]
        puts stdout "Error: $msg"
        flush stdout
        exit 1
    }
    foreach l $lines { puts stdout $l }
    flush stdout
    exit 0
}

# X(T) linearly interpolated onto M evenly spaced points of [T0, T0 + TW), a pointer walking T once.
proc ::meas::resample {t x t0 tw m} {
    set n [llength $t]
    set dt [expr {$tw / $m}]
    set k 0
    set tk [lindex $t 0]; set tk1 [lindex $t 1]
    set xk [lindex $x 0]; set xk1 [lindex $x 1]
    set ys {}
    for {set j 0} {$j < $m} {incr j} {
        set tj [expr {$t0 + $j * $dt}]
        while {$tk1 < $tj && $k < $n - 2} {
            incr k
            set tk $tk1; set xk $xk1
            set tk1 [lindex $t [expr {$k + 1}]]; set xk1 [lindex $x [expr {$k + 1}]]
        }
        if {$tk1 == $tk} {
            lappend ys $xk1
        } else {
            set u [expr {($tj - $tk) / ($tk1 - $tk)}]
            if {$u < 0} { set u 0.0 } elseif {$u > 1} { set u 1.0 }
            lappend ys [expr {$xk + $u * ($xk1 - $xk)}]
        }
    }
    return $ys
}

# The samples of N whole periods of F (Hz) from T0 for a single-bin DFT (meas/hd3.tcl, model/mtpr.tcl).
proc ::meas::window {t x f t0 periods min_per_period max_points} {
    set n [llength $t]
    if {$n < 2} { fail "$n row(s): the DFT needs at least 2 time points" }
    check_abscissa $t "time" 0
    set tw [expr {double($periods) / $f}]
    set t1 [expr {$t0 + $tw}]
    set ta [lindex $t 0]; set tb [lindex $t end]
    set eps [expr {1e-9 * $tw}]
    if {$t0 < $ta - $eps || $t1 > $tb + $eps} {
        fail [format "window %g to %g s (%d periods of %g Hz from %g s) runs past the data (%g to %g s)" \
                  $t0 $t1 $periods $f $t0 $ta $tb]
    }
    set inside 0
    foreach ti $t { if {$ti >= $t0 && $ti <= $t1} { incr inside } }
    set m [expr {min(max($min_per_period * $periods, 4 * $inside), $max_points)}]
    return [resample $t $x $t0 $tw $m]
}
