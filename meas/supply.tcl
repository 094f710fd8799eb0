# meas/supply.tcl: whether each supply of a drawn cell is one piece of metal, diffusion aside.
#
#   tclsh meas/supply.tcl CIF -supply NET=TAP ?-supply NET=TAP ...? -name NAME ?-newer FILE?
#                         ?-netlist SPICE -cell CELL?
#
# CIF is the drawn cell flattened and written by Magic in the kit's gdsii style (layout/flat_ext.tcl
# writes build/layout/CELL_flat.cif in `make layout`): one symbol (DS A B ... DF) of boxes
# (B LENGTH WIDTH XCENTRE YCENTRE) under their mask layer (L NAME), its labels (94 TEXT X Y LAYER),
# and the one call of it. Places are in 0.01 um times A/B.
# Metal here is local interconnect and metal1 to metal4 (LI, MET1..MET4) with the cuts between them
# (MCON, VIA1, VIA2, VIA3); a VIA3 cut on a MIM's top plate (CAPM) joins that plate to MET4, not
# MET3, and is left out. Diffusion, poly and their contacts are not metal: LVS takes tap diffusion
# as a wire and would pass a supply ring open in metal (design review H4); this check does not.
# A piece is a set of metal boxes joined by boxes of one layer that overlap or share an edge, or by
# a cut inside both metals. A supply NET's pieces are those that hold a label NET (the label's
# point on a box of its own layer) and those whose local interconnect reaches a tap of kind TAP
# through a contact (CONT): p, a p+ tap (TAP under PSDM, the substrate's); n, an n+ tap (under
# NSDM, an n-well's); -, none. Prints NAME_NET_pieces = N for each supply (1: one piece of metal),
# then, when N > 1, a line for each piece with a place in it (its lowest box's lower left, um).
# -newer FILE: the dump must be no older than FILE (the GDS that it was written from).
# -netlist and -cell: the extracted netlist that is signed off (a signoff command bench's
# $SIGNOFF_NETLIST) must hold .subckt CELL with every supply among its ports, and the dump must
# label every one of those ports: so the figures are those of the circuit that is simulated.
# Any missing, empty or unreadable input, a polygon, wire or call in the symbol, a supply whose
# label is missing or lies on no metal of its layer, prints one 'Error: ...' line and exits 1.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::meas::supply {
    # the layers read; the rest (wells, implants but PSDM and NSDM, poly, diffusion) are skipped
    variable metals {LI MET1 MET2 MET3 MET4}
    variable cuts {MCON {LI MET1} VIA1 {MET1 MET2} VIA2 {MET2 MET3} VIA3 {MET3 MET4}}
    variable others {CAPM TAP CONT PSDM NSDM}
    # spatial buckets: 4 um, in the doubled units used inside (a box's edges are centre +- half size)
    variable bucket_um 4.0
}

# {um_per_unit layers labels}: layers a dict LAYER -> list of {x1 y1 x2 y2} in doubled units;
# labels a list of {text x y layer} (doubled units); um_per_unit the size of one doubled unit.
proc ::meas::supply::read_cif {file} {
    variable metals
    variable cuts
    variable others
    if {$file eq ""} { ::meas::fail "no input file given" }
    if {![file isfile $file] || ![file readable $file]} { ::meas::fail "can't read $file" }
    set ch [open $file r]
    set text [read $ch]
    close $ch
    if {[string trim $text] eq ""} { ::meas::fail "$file is empty" }
    set wanted [concat $metals [dict keys $cuts] $others]
    # comments: ( ... ), which may hold parentheses: innermost first, a bounded number of rounds
    for {set i 0} {$i < 20 && [regsub -all {\([^()]*\)} $text { } text]} {incr i} {}
    if {[string first ( $text] >= 0 || [string first ) $text] >= 0} { ::meas::fail "$file: unbalanced parentheses" }
    set unit ""
    set layer ""
    set in_symbol 0
    set symbols {}
    set calls {}
    set layers [dict create]
    foreach l $wanted { dict set layers $l {} }
    set labels {}
    set n 0
    foreach statement [split $text ";"] {
        incr n
        set s [string trim $statement]
        if {$s eq ""} { continue }
        if {$s eq "End"} { continue }
        set words [regexp -all -inline {\S+} $s]
        set head [lindex $words 0]
        switch -- $head {
            DS {
                if {$in_symbol} { ::meas::fail "$file: statement $n: a symbol inside a symbol" }
                if {[llength $words] != 4 || ![string is integer -strict [lindex $words 2]] \
                        || ![string is integer -strict [lindex $words 3]] \
                        || [lindex $words 2] <= 0 || [lindex $words 3] <= 0} {
                    ::meas::fail "$file: statement $n: an unreadable DS '$s'"
                }
                if {[llength $symbols]} { ::meas::fail "$file: more than one symbol: not one flattened cell" }
                lappend symbols [lindex $words 1]
                # one CIF unit is 0.01 um times A/B; inside, places are doubled (edges at half units)
                set unit [expr {0.01 * [lindex $words 2] / double([lindex $words 3]) / 2.0}]
                set in_symbol 1
                set layer ""
            }
            DF {
                if {!$in_symbol} { ::meas::fail "$file: statement $n: DF outside a symbol" }
                set in_symbol 0
            }
            9 {
                # the symbol's name
            }
            L {
                if {!$in_symbol || [llength $words] != 2} { ::meas::fail "$file: statement $n: an unreadable layer line '$s'" }
                set layer [lindex $words 1]
            }
            B {
                if {!$in_symbol || $layer eq ""} { ::meas::fail "$file: statement $n: a box outside a symbol's layer" }
                if {[llength $words] != 5} { ::meas::fail "$file: statement $n: a box '$s' that is not LENGTH WIDTH X Y" }
                lassign [lrange $words 1 end] w h x y
                foreach v [list $w $h $x $y] {
                    if {![string is integer -strict $v]} { ::meas::fail "$file: statement $n: a box '$s' with '$v', not a whole number" }
                }
                if {$w <= 0 || $h <= 0} { ::meas::fail "$file: statement $n: a box '$s' of no size" }
                if {$layer in $wanted} {
                    dict lappend layers $layer [list [expr {2*$x - $w}] [expr {2*$y - $h}] [expr {2*$x + $w}] [expr {2*$y + $h}]]
                }
            }
            P - W - R {
                if {$layer in $wanted} { ::meas::fail "$file: statement $n: a polygon, wire or round flash on $layer, which this check does not read" }
            }
            94 {
                if {!$in_symbol || [llength $words] < 4 || [llength $words] > 5} { ::meas::fail "$file: statement $n: an unreadable label '$s'" }
                lassign $words - name x y on
                foreach v [list $x $y] {
                    if {![string is integer -strict $v]} { ::meas::fail "$file: statement $n: a label '$s' with '$v', not a whole number" }
                }
                regsub {(TXT|PIN|LBL)$} $on {} on
                lappend labels [list $name [expr {2*$x}] [expr {2*$y}] $on]
            }
            C {
                if {$in_symbol || [llength $words] != 2} { ::meas::fail "$file: statement $n: a call '$s' (placed or inside a symbol): not one flattened cell" }
                lappend calls [lindex $words 1]
            }
            default {
                ::meas::fail "$file: statement $n: '[string range $s 0 40]' is not a CIF statement this check reads"
            }
        }
    }
    if {$unit eq ""} { ::meas::fail "$file: no DS line: not a CIF symbol" }
    if {$in_symbol} { ::meas::fail "$file: the symbol has no DF: the file is cut short" }
    set boxes 0
    foreach l $metals { incr boxes [llength [dict get $layers $l]] }
    if {!$boxes} { ::meas::fail "$file: no box of LI or MET1..MET4" }
    return [list $unit $layers $labels]
}

# closed intervals: -1 apart, 0 touching, 1 overlapping
proc ::meas::supply::relation {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b X1 Y1 X2 Y2
    set ox [expr {min($x2,$X2) - max($x1,$X1)}]
    set oy [expr {min($y2,$Y2) - max($y1,$Y1)}]
    if {$ox < 0 || $oy < 0} { return -1 }
    if {$ox > 0 && $oy > 0} { return 1 }
    # sharing an edge of some length joins; a corner alone does not
    if {$ox > 0 || $oy > 0} { return 0 }
    return -1
}

# a spatial index of BOXES (a list): dict bucket -> indices
proc ::meas::supply::index {boxes size} {
    set idx [dict create]
    set i 0
    foreach b $boxes {
        lassign $b x1 y1 x2 y2
        for {set bx [expr {int(floor($x1/$size))}]} {$bx <= int(floor($x2/$size))} {incr bx} {
            for {set by [expr {int(floor($y1/$size))}]} {$by <= int(floor($y2/$size))} {incr by} {
                dict lappend idx $bx,$by $i
            }
        }
        incr i
    }
    return $idx
}
# the indices in IDX of boxes that may meet box B
proc ::meas::supply::near {idx b size} {
    lassign $b x1 y1 x2 y2
    set out {}
    for {set bx [expr {int(floor($x1/$size))}]} {$bx <= int(floor($x2/$size))} {incr bx} {
        for {set by [expr {int(floor($y1/$size))}]} {$by <= int(floor($y2/$size))} {incr by} {
            if {[dict exists $idx $bx,$by]} { lappend out {*}[dict get $idx $bx,$by] }
        }
    }
    return [lsort -integer -unique $out]
}

# union-find over the metal boxes, keyed LAYER,INDEX
proc ::meas::supply::find {k} {
    variable parent
    set root $k
    while {$parent($root) ne $root} { set root $parent($root) }
    while {$parent($k) ne $root} { set next $parent($k); set parent($k) $root; set k $next }
    return $root
}
proc ::meas::supply::unite {a b} {
    variable parent
    set ra [find $a]
    set rb [find $b]
    if {$ra ne $rb} { set parent($ra) $rb }
}

# the ports of .subckt CELL in a SPICE netlist
proc ::meas::supply::ports {netlist cell} {
    if {![file isfile $netlist] || ![file readable $netlist]} { ::meas::fail "can't read $netlist" }
    foreach line [::meas::spice_lines $netlist] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lmap w [lrange $words 2 end] { if {[string match *=* $w]} { break }; set w }]
        }
    }
    ::meas::fail "$netlist has no .subckt $cell"
}

proc ::meas::supply::measure {file supplies name newer {netlist {}} {cell {}}} {
    variable metals
    variable cuts
    variable parent
    variable bucket_um
    if {$newer ne ""} {
        if {![file isfile $newer]} { ::meas::fail "can't read $newer (-newer)" }
        if {[file isfile $file] && [file mtime $file] < [file mtime $newer]} {
            ::meas::fail "$file is older than $newer: a dump of an earlier drawing (run make layout)"
        }
    }
    lassign [read_cif $file] unit layers labels
    if {$netlist ne ""} {
        set ports [ports $netlist $cell]
        foreach {net kind} $supplies {
            if {$net ni $ports} { ::meas::fail "$net is not a port of $cell in $netlist: not the circuit signed off" }
        }
        set texts [lsort -unique [lmap lab $labels {lindex $lab 0}]]
        foreach p $ports {
            if {$p ni $texts} { ::meas::fail "$file labels no $p, a port of $cell in $netlist: not the same drawing" }
        }
    }
    set size [expr {$bucket_um / $unit}]
    array unset parent
    foreach l $metals {
        set i 0
        foreach b [dict get $layers $l] { set parent($l,$i) $l,$i; incr i }
        set idx($l) [index [dict get $layers $l] $size]
    }
    # boxes of one layer that meet
    foreach l $metals {
        set boxes [dict get $layers $l]
        set i 0
        foreach b $boxes {
            foreach j [near $idx($l) $b $size] {
                if {$j < $i && [relation $b [lindex $boxes $j]] >= 0} { unite $l,$i $l,$j }
            }
            incr i
        }
    }
    # cuts: each joins a box of the metal under it to one over it, both around the cut
    set capm [dict get $layers CAPM]
    set capm_idx [index $capm $size]
    dict for {cut pair} $cuts {
        lassign $pair lo hi
        foreach c [dict get $layers $cut] {
            if {$cut eq "VIA3"} {
                set on_capm 0
                foreach j [near $capm_idx $c $size] {
                    if {[relation $c [lindex $capm $j]] > 0} { set on_capm 1; break }
                }
                if {$on_capm} { continue }
            }
            set ends {}
            foreach l [list $lo $hi] {
                set boxes [dict get $layers $l]
                foreach j [near $idx($l) $c $size] {
                    if {[relation $c [lindex $boxes $j]] > 0} { lappend ends $l,$j; break }
                }
            }
            if {[llength $ends] == 2} { unite {*}$ends }
        }
    }
    # taps: a contact on a tap diffusion, under PSDM (p) or NSDM (n), and the local interconnect on it
    set tap [dict get $layers TAP]
    set tap_idx [index $tap $size]
    foreach kind {p n} implant {PSDM NSDM} {
        set imp($kind) [dict get $layers $implant]
        set imp_idx($kind) [index $imp($kind) $size]
    }
    set tapped [dict create p {} n {}]
    set li [dict get $layers LI]
    foreach c [dict get $layers CONT] {
        set on_tap 0
        foreach j [near $tap_idx $c $size] {
            if {[relation $c [lindex $tap $j]] > 0} { set on_tap 1; break }
        }
        if {!$on_tap} { continue }
        set kinds {}
        foreach kind {p n} {
            foreach j [near $imp_idx($kind) $c $size] {
                if {[relation $c [lindex $imp($kind) $j]] > 0} { lappend kinds $kind; break }
            }
        }
        lassign $c x1 y1
        set at [format "(%.3f, %.3f)" [expr {$x1 * $unit}] [expr {$y1 * $unit}]]
        if {[llength $kinds] != 1} { ::meas::fail "$file: a tap contact at $at under [expr {[llength $kinds] ? {both PSDM and NSDM} : {neither PSDM nor NSDM}}]" }
        foreach j [near $idx(LI) $c $size] {
            if {[relation $c [lindex $li $j]] > 0} { dict lappend tapped [lindex $kinds 0] LI,$j; break }
        }
    }
    # each supply's pieces
    set out {}
    foreach {net kind} $supplies {
        set roots {}
        set found 0
        foreach lab $labels {
            lassign $lab text x y on
            if {$text ne $net} { continue }
            incr found
            if {$on ni $metals} { ::meas::fail "$file: label $net at ([expr {$x*$unit}], [expr {$y*$unit}]) is on $on, not on metal" }
            set hit ""
            set boxes [dict get $layers $on]
            foreach j [near $idx($on) [list $x $y $x $y] $size] {
                lassign [lindex $boxes $j] x1 y1 x2 y2
                if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} { set hit $on,$j; break }
            }
            if {$hit eq ""} { ::meas::fail "$file: label $net at ([expr {$x*$unit}], [expr {$y*$unit}]) lies on no $on" }
            lappend roots [find $hit]
        }
        if {!$found} { ::meas::fail "$file: no label $net" }
        if {$kind ne "-"} {
            foreach k [dict get $tapped $kind] { lappend roots [find $k] }
        }
        set roots [lsort -unique $roots]
        lappend out "${name}_${net}_pieces = [llength $roots]"
        if {[llength $roots] > 1} {
            # a place in each piece: the lower left of its lowest, then leftmost box
            foreach l $metals {
                set i 0
                foreach b [dict get $layers $l] {
                    set r [find $l,$i]
                    if {$r in $roots} {
                        lassign $b x1 y1
                        if {![info exists low($r)] || $y1 < [lindex $low($r) 1] || ($y1 == [lindex $low($r) 1] && $x1 < [lindex $low($r) 0])} {
                            set low($r) [list $x1 $y1 $l]
                        }
                    }
                    incr i
                }
            }
            foreach r $roots {
                lassign $low($r) x1 y1 l
                lappend out [format "%s_%s: a piece at (%.3f, %.3f) um on %s" $name $net [expr {$x1*$unit}] [expr {$y1*$unit}] $l]
            }
            array unset low
        }
    }
    return $out
}

proc ::meas::supply::cli {argv} {
    set usage "\nusage: tclsh meas/supply.tcl CIF -supply NET=TAP ?-supply NET=TAP ...? -name NAME ?-newer FILE? ?-netlist SPICE -cell CELL?  (TAP: p, n or -)"
    set a [::meas::parse_cli $argv {-name {} -newer {} -netlist {} -cell {}} {-supply} $usage]
    set name [::meas::check_name [dict get $a -name] -name]
    if {([dict get $a -netlist] eq "") != ([dict get $a -cell] eq "")} { ::meas::fail "-netlist and -cell go together$usage" }
    set supplies {}
    foreach spec [dict get $a -supply] {
        if {![regexp {^([A-Za-z_]\w*)=([pn-])$} $spec -> net kind]} { ::meas::fail "-supply takes NET=p, NET=n or NET=-, not '$spec'$usage" }
        if {$net in [dict keys $supplies]} { ::meas::fail "-supply $net given twice$usage" }
        lappend supplies $net $kind
    }
    if {![llength $supplies]} { ::meas::fail "no -supply given$usage" }
    return [measure [dict get $a file] $supplies $name [dict get $a -newer] [dict get $a -netlist] [dict get $a -cell]]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    ::meas::cli_main ::meas::supply::cli $::argv
}
