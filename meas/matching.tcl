# meas/matching.tcl: the matching that LVS can't see, read off a drawn cell's flat Magic extraction.
#
#   tclsh meas/matching.tcl EXT -mode pair -a NET -b NET -name NAME ?-netlist SPICE -cell CELL?
#   tclsh meas/matching.tcl EXT -mode row -side S=NET,NET,... -side T=NET,... ?-dummy NET? -name NAME
#                           ?-netlist SPICE -cell CELL?
#
# EXT is the .ext file that Magic writes for a flattened cell (layout/flat_ext.tcl): one `device`
# line for each transistor finger or resistor unit, with its reference point (the lower-left
# corner of its gate or body), its l= and w=, then its substrate and terminals, each terminal a
# net name, a length and its attributes. Lengths and places are in internal units; the `scale`
# line's third number is the unit in 1e-8 um (500000: 0.005 um), and every figure is printed in um.
# LVS merges parallel devices and series resistors, so it passes a pair drawn AABB and a resistor
# row in any order (design review G3); these figures hold the drawn order.
#
# pair: the area centroid (each finger's reference point, weighted by its w*l) of the MOS fingers
#   whose gate is on net A, and of those on net B. Prints NAME_centroid_um (their distance),
#   NAME_dx_um and NAME_dy_um (B's centroid less A's), NAME_fingers_a and NAME_fingers_b.
# row: every resistor unit is on side S when both its terminals are among S's nets, a dummy when
#   both are on the dummy net (default vss); any other unit fails. The row runs along the axis on
#   which the units' places differ most. Prints a line 'NAME order: ...' (a letter a unit in row
#   order: the side's name, D for a dummy; not a figure), then NAME_rows (how many distinct places
#   across the row axis, 1 for one row), NAME_end_dummies (0, 1 or 2 row ends held by a dummy),
#   NAME_centroid_um: the distance between the area centroids of the first two sides given,
#   NAME_pitch_um: the least distance between two neighbouring units along the row, and
#   NAME_centroid_pitches: the first over the second (0 for a mirrored order, 1 for p n p n ...).
# -netlist and -cell: the extracted netlist that is signed off (as a signoff command bench gets it,
# $SIGNOFF_NETLIST) must hold, in .subckt CELL, as many MOS fingers with their gate on each net
# (pair), or as many resistor units on each side (row), as the .ext: so the figures are those of
# the circuit that is simulated, not of another drawing. A count that differs fails.
# Any missing or unreadable input, or a net with no device, prints one 'Error: ...' line and
# exits 1.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::meas::matching {}

# {um_per_unit devices}: devices a list of dicts {kind model x y l w terms}, terms the terminal nets
# in order (substrate first, then gate or body, then the others).
proc ::meas::matching::read_ext {file} {
    if {$file eq ""} { ::meas::fail "no input file given" }
    if {![file isfile $file] || ![file readable $file]} { ::meas::fail "can't read $file" }
    set ch [open $file r]
    set text [read $ch]
    close $ch
    set unit ""
    set devices {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        if {[regexp {^scale\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> r c l]} {
            if {![::meas::is_number $l] || $l <= 0} { ::meas::fail "$file: line $lineno: a scale of '$l'" }
            set unit [expr {$l * 1e-8}]
            continue
        }
        if {![string match "device *" $line]} { continue }
        if {[catch {llength $line} n] || $n < 8} { ::meas::fail "$file: line $lineno: an unreadable device line" }
        lassign $line - kind model x y
        foreach v [list $x $y] {
            if {![string is integer -strict $v]} { ::meas::fail "$file: line $lineno: a place '$v' that is not a whole number" }
        }
        set rest [lrange $line 7 end]
        set params {}
        while {[llength $rest] && [regexp {^(\w+)=(.*)$} [lindex $rest 0] -> key value]} {
            dict set params $key $value
            set rest [lrange $rest 1 end]
        }
        foreach key {l w} {
            if {![dict exists $params $key] || ![::meas::is_number [dict get $params $key]]} {
                ::meas::fail "$file: line $lineno: device $model has no numeric $key="
            }
        }
        # the substrate, then a name, a length and attributes for each terminal
        set terms [list [lindex $rest 0]]
        set rest [lrange $rest 1 end]
        if {[llength $rest] % 3 != 0 || [llength $rest] < 6} {
            ::meas::fail "$file: line $lineno: device $model's terminals are not name, length, attributes"
        }
        foreach {name length attrs} $rest { lappend terms $name }
        lappend devices [dict create kind $kind model $model x $x y $y \
                             l [dict get $params l] w [dict get $params w] terms $terms]
    }
    if {$unit eq ""} { ::meas::fail "$file: no scale line: not a Magic .ext file" }
    if {![llength $devices]} { ::meas::fail "$file: no device lines" }
    return [list $unit $devices]
}

# The device lines of .subckt CELL in a SPICE netlist, each as a list of words (continuations joined).
proc ::meas::matching::subckt_lines {file cell} {
    if {![file isfile $file] || ![file readable $file]} { ::meas::fail "can't read $file" }
    set lines [::meas::spice_lines $file]
    set inside 0
    set found 0
    set out {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} { set inside 1; set found 1; continue }
        if {$inside && [string match ".ends*" $first]} { break }
        if {$inside && [string match {x*} $first]} { lappend out $words }
    }
    if {!$found} { ::meas::fail "$file has no .subckt $cell" }
    return $out
}

# The model's name in a netlist's device line: the first word after the nodes that names a kit device.
proc ::meas::matching::model_of {words} {
    foreach w [lrange $words 1 end] {
        if {[string match sky130_fd_pr__* $w]} { return $w }
    }
    return ""
}

proc ::meas::matching::is_mos {device} {
    expr {[regexp {fet} [dict get $device model]] && [llength [dict get $device terms]] >= 4}
}
proc ::meas::matching::is_res {device} {
    expr {[regexp {res_} [dict get $device model]] && [llength [dict get $device terms]] >= 4}
}

# {x y count}: area centroid (w*l) of DEVICES, in internal units.
proc ::meas::matching::centroid {devices} {
    set sx 0.0
    set sy 0.0
    set sa 0.0
    foreach d $devices {
        set a [expr {double([dict get $d w]) * [dict get $d l]}]
        set sx [expr {$sx + $a * [dict get $d x]}]
        set sy [expr {$sy + $a * [dict get $d y]}]
        set sa [expr {$sa + $a}]
    }
    if {$sa <= 0} { ::meas::fail "devices of zero area" }
    return [list [expr {$sx / $sa}] [expr {$sy / $sa}] [llength $devices]]
}

proc ::meas::matching::pair {file net_a net_b name {netlist {}} {cell {}}} {
    lassign [read_ext $file] unit devices
    set on_a {}
    set on_b {}
    foreach d $devices {
        if {![is_mos $d]} { continue }
        set gate [lindex [dict get $d terms] 1]
        if {$gate eq $net_a} { lappend on_a $d }
        if {$gate eq $net_b} { lappend on_b $d }
    }
    if {![llength $on_a]} { ::meas::fail "$file: no MOS gate on net $net_a" }
    if {![llength $on_b]} { ::meas::fail "$file: no MOS gate on net $net_b" }
    lassign [centroid $on_a] xa ya na
    lassign [centroid $on_b] xb yb nb
    if {$netlist ne ""} {
        set ka 0
        set kb 0
        foreach words [subckt_lines $netlist $cell] {
            if {![regexp {fet} [model_of $words]]} { continue }
            if {[lindex $words 2] eq $net_a} { incr ka }
            if {[lindex $words 2] eq $net_b} { incr kb }
        }
        if {$ka != $na || $kb != $nb} {
            ::meas::fail "$netlist's $cell has $ka and $kb fingers with their gate on $net_a and $net_b, $file $na and $nb: not the same drawing"
        }
    }
    set dx [expr {($xb - $xa) * $unit}]
    set dy [expr {($yb - $ya) * $unit}]
    return [list "${name}_centroid_um = [::meas::format_value [expr {hypot($dx, $dy)}]]" \
                 "${name}_dx_um = [::meas::format_value $dx]" "${name}_dy_um = [::meas::format_value $dy]" \
                 "${name}_fingers_a = $na" "${name}_fingers_b = $nb"]
}

proc ::meas::matching::row {file sides dummy name {netlist {}} {cell {}}} {
    lassign [read_ext $file] unit devices
    set units {}
    foreach d $devices {
        if {![is_res $d]} { continue }
        set ends [lrange [dict get $d terms] 2 3]
        set side ""
        if {[lindex $ends 0] eq $dummy && [lindex $ends 1] eq $dummy} {
            set side D
        } else {
            foreach {s nets} $sides {
                if {[lindex $ends 0] in $nets && [lindex $ends 1] in $nets} { set side $s; break }
            }
        }
        if {$side eq ""} { ::meas::fail "$file: a resistor unit from [lindex $ends 0] to [lindex $ends 1] is on no side and is no dummy" }
        lappend units [dict set d side $side]
    }
    if {![llength $units]} { ::meas::fail "$file: no resistor units" }
    # the row's axis: the one along which the units' places take the most distinct values
    foreach axis {x y} {
        set seen($axis) {}
        foreach u $units { if {[dict get $u $axis] ni $seen($axis)} { lappend seen($axis) [dict get $u $axis] } }
    }
    set along [expr {[llength $seen(x)] >= [llength $seen(y)] ? "x" : "y"}]
    set across [expr {$along eq "x" ? "y" : "x"}]
    set order {}
    foreach u [lsort -integer -index 0 [lmap u $units {list [dict get $u $along] [dict get $u side]}]] {
        lappend order [lindex $u 1]
    }
    set ends [expr {([lindex $order 0] eq "D") + ([lindex $order end] eq "D")}]
    set first [lrange $sides 0 0]
    set second [lrange $sides 2 2]
    foreach s [list $first $second] {
        set members($s) {}
        foreach u $units { if {[dict get $u side] eq $s} { lappend members($s) $u } }
        if {![llength $members($s)]} { ::meas::fail "$file: no resistor unit on side $s" }
    }
    if {$netlist ne ""} {
        foreach {s nets} $sides { set count($s) 0; set want($s) 0 }
        foreach u $units { if {[dict get $u side] ne "D"} { incr want([dict get $u side]) } }
        foreach words [subckt_lines $netlist $cell] {
            if {![regexp {res_} [model_of $words]]} { continue }
            foreach {s nets} $sides {
                if {[lindex $words 1] in $nets && [lindex $words 2] in $nets} { incr count($s); break }
            }
        }
        foreach {s nets} $sides {
            if {$count($s) != $want($s)} {
                ::meas::fail "$netlist's $cell has $count($s) resistor units on side $s, $file $want($s): not the same drawing"
            }
        }
    }
    lassign [centroid $members($first)] x1 y1
    lassign [centroid $members($second)] x2 y2
    set dist [expr {hypot($x2 - $x1, $y2 - $y1) * $unit}]
    set places [lsort -integer $seen($along)]
    if {[llength $places] < 2} { ::meas::fail "$file: fewer than two places along the row" }
    set pitch {}
    foreach a [lrange $places 0 end-1] b [lrange $places 1 end] {
        if {$pitch eq "" || $b - $a < $pitch} { set pitch [expr {$b - $a}] }
    }
    set pitch [expr {$pitch * $unit}]
    return [list "$name order: [join $order { }]" "${name}_rows = [llength $seen($across)]" \
                 "${name}_end_dummies = $ends" "${name}_centroid_um = [::meas::format_value $dist]" \
                 "${name}_pitch_um = [::meas::format_value $pitch]" \
                 "${name}_centroid_pitches = [::meas::format_value [expr {$dist / $pitch}]]"]
}

proc ::meas::matching::cli {argv} {
    set usage "\nusage: tclsh meas/matching.tcl EXT -mode pair -a NET -b NET -name NAME ?-netlist SPICE -cell CELL?\n   or: tclsh meas/matching.tcl EXT -mode row -side S=NET,... -side T=NET,... ?-dummy NET? -name NAME ?-netlist SPICE -cell CELL?"
    set a [::meas::parse_cli $argv {-mode {} -a {} -b {} -dummy vss -name {} -netlist {} -cell {}} {-side} $usage]
    set name [::meas::check_name [dict get $a -name] -name]
    set netlist [dict get $a -netlist]
    set cell [dict get $a -cell]
    if {($netlist eq "") != ($cell eq "")} { ::meas::fail "-netlist and -cell go together$usage" }
    switch -- [dict get $a -mode] {
        pair {
            foreach o {-a -b} { if {[dict get $a $o] eq ""} { ::meas::fail "-mode pair needs $o$usage" } }
            return [pair [dict get $a file] [dict get $a -a] [dict get $a -b] $name $netlist $cell]
        }
        row {
            set sides {}
            foreach spec [dict get $a -side] {
                if {![regexp {^([A-Za-z]\w*)=(\S+)$} $spec -> s nets] || $s eq "D"} { ::meas::fail "-side takes S=NET,NET,..., not '$spec'$usage" }
                lappend sides $s [split $nets ,]
            }
            if {[llength $sides] < 4} { ::meas::fail "-mode row needs two sides or more$usage" }
            return [row [dict get $a file] $sides [dict get $a -dummy] $name $netlist $cell]
        }
        default { ::meas::fail "-mode is pair or row, not '[dict get $a -mode]'$usage" }
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    ::meas::cli_main ::meas::matching::cli $::argv
}
