# Shared drawing procs of the drawn leaves
# Sourced by layout/olf_ota_lna.tcl, layout/olf_ota_flt.tcl and layout/olf_bias.tcl, each run by
# `make layout` in build/layout with the kit's magicrc. Units are um. Every device comes from the
# kit's generators (sky130::*_draw); these procs only paint boxes, cut vias, place device cells
# and print the current table's straps and via groups. A script sets `top` before calling dev.

# ---------------------------------------------------------------- boxes, vias, taps
proc r {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}
# one via1 (m1-m2), via2 (m2-m3), via3 (m3-m4) cut, centred on (x, y), with the kit's enclosures
proc v1 {x y} {
    box values [expr {$x-0.13}]um [expr {$y-0.13}]um [expr {$x+0.13}]um [expr {$y+0.13}]um
    sky130::via1_draw
}
proc v2 {x y} {
    box values [expr {$x-0.14}]um [expr {$y-0.14}]um [expr {$x+0.14}]um [expr {$y+0.14}]um
    sky130::via2_draw
}
proc v3 {x y} {
    box values [expr {$x-0.16}]um [expr {$y-0.16}]um [expr {$x+0.16}]um [expr {$y+0.16}]um
    sky130::via3_draw
}
# a via group: the contact area (x1, y1)-(x2, y2), which Magic cuts into the kit's array of cuts,
# with both metals round it; its name and contact area are printed for the current table (the
# currents at fast_hot are the design notes')
proc vias {m name x1 y1 x2 y2} {
    lassign [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]] x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::via${m}_draw
    puts [format "vias via%d %s %.3f %.3f %.3f %.3f" $m $name $x1 $y1 $x2 $y2]
}
# a strap whose current the table lists: its layer and narrowest width
proc strap {name layer width} {
    puts [format "strap %s %s %.3f" $name $layer $width]
}
# a stack of single vias from metal `from` up to metal `to` (1..4) at (x, y)
proc stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} { v$m $x $y }
    # a metal3 landing passed through is padded to metal3's minimum area
    if {$from < 3 && $to > 3} {
        r m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    }
}
# a tap bar 0.6 um wide from (x1, y1) to (x2, y2), horizontal or vertical: diffusion, contact,
# local interconnect, mcon and metal1 (metal 0: local interconnect only). Its local interconnect
# and metal1 run to the bar's very ends, so that bars which meet at a corner join in metal; the
# contacts stay cin clear of the ends. type p: p+ on the substrate (vss); n: n+ in the n-well (vdd).
# mw: metal1's width across the bar (at least 0.29), centred on it unless mo (its offset) is given
proc tapbar {type x1 y1 x2 y2 {metal 1} {cin 0} {mw 0.29} {mo 0}} {
    if {$type eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    set horiz [expr {($x2 - $x1) > ($y2 - $y1)}]
    set xc [expr {($x1 + $x2)/2.0}]
    set yc [expr {($y1 + $y2)/2.0}]
    set hm [expr {$mw / 2.0}]
    r $d $x1 $y1 $x2 $y2
    if {$horiz} {
        r $c [expr {$x1+0.2+$cin}] [expr {$yc-0.085}] [expr {$x2-0.2-$cin}] [expr {$yc+0.085}]
        r li $x1 [expr {$yc-0.17}] $x2 [expr {$yc+0.17}]
        if {$metal} {
            r viali [expr {$x1+0.35+$cin}] [expr {$yc-0.085}] [expr {$x2-0.35-$cin}] [expr {$yc+0.085}]
            r m1 $x1 [expr {$yc+$mo-$hm}] $x2 [expr {$yc+$mo+$hm}]
        }
    } else {
        r $c [expr {$xc-0.085}] [expr {$y1+0.2+$cin}] [expr {$xc+0.085}] [expr {$y2-0.2-$cin}]
        r li [expr {$xc-0.17}] $y1 [expr {$xc+0.17}] $y2
        if {$metal} {
            r viali [expr {$xc-0.085}] [expr {$y1+0.35+$cin}] [expr {$xc+0.085}] [expr {$y2-0.35-$cin}]
            r m1 [expr {$xc+$mo-$hm}] $y1 [expr {$xc+$mo+$hm}] $y2
        }
    }
}
# a ring of tap bars whose outer edge is (x1, y1)-(x2, y2): the top and bottom bars run the full
# width, the sides between them; metal1 and local interconnect continuous round every corner
proc ring {type x1 y1 x2 y2} {
    tapbar $type $x1 $y1 $x2 [expr {$y1+0.6}] 1 0.2
    tapbar $type $x1 [expr {$y2-0.6}] $x2 $y2 1 0.2
    tapbar $type $x1 $y1 [expr {$x1+0.6}] $y2 1 0.5
    tapbar $type [expr {$x2-0.6}] $y1 $x2 $y2 1 0.5
}
proc lab {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# ---------------------------------------------------------------- device cells
# dev NAME KIND PARAMS REFLAYER: draws the device in its own cell with the kit's generator and
# keeps the centre of REFLAYER's bounding box (the diffusion, the resistor body or the MIM), by
# which `put` places it, and its metal1 and metal3 bounding boxes about that centre (box(NAME,m1):
# a dummy's tie; box(NAME,m3): the MIM arrays' plates).
array set ref {}
array set box {}
array set wid {}
proc bbox_of {layer} {
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layer
    set b [select bbox]
    select clear
    # (internal units change scale during a run: convert at once)
    return [lmap v $b {magic::i2u $v}]
}
proc dev {name kind params reflayer} {
    global top ref box wid
    load ${top}_$name
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    lassign [bbox_of $reflayer] x1 y1 x2 y2
    set cx [expr {($x1+$x2)/2.0}]
    set cy [expr {($y1+$y2)/2.0}]
    set ref($name) [list $cx $cy]
    set wid($name) [expr {$x2-$x1}]
    foreach layer {m1 m3} {
        lassign [bbox_of $layer] a b c d
        set box($name,$layer) [list [expr {$a-$cx}] [expr {$b-$cy}] [expr {$c-$cx}] [expr {$d-$cy}]]
    }
    load $top
}
proc put {name x y} {
    global top ref
    lassign $ref($name) rx ry
    box values 0 0 0 0
    getcell ${top}_$name child ${rx}um ${ry}um parent ${x}um ${y}um
}
# a dummy: the device NAME placed at (x, y) with all its terminals tied on one metal1 block over
# its metal1 (G, S and D on the supply, so LVS drops it), the block stretched to reach the
# rectangle (x1, y1)-(x2, y2) of the supply's metal
proc dummy {name x y {x1 ""} {y1 ""} {x2 ""} {y2 ""}} {
    global box
    put $name $x $y
    lassign $box($name,m1) a b c d
    set a [expr {$x+$a}]; set b [expr {$y+$b}]; set c [expr {$x+$c}]; set d [expr {$y+$d}]
    if {$x1 ne ""} {
        set a [expr {min($a,$x1)}]; set b [expr {min($b,$y1)}]
        set c [expr {max($c,$x2)}]; set d [expr {max($d,$y2)}]
    }
    r m1 $a $b $c $d
}
# strip k (0..nf) and gate i (0..nf-1) of a device of nf fingers at pitch p centred on cx;
# the generator puts a drain on strip 0, so even strips are one terminal and odd strips the other
proc sx {cx nf p k} { expr {$cx + ($k - $nf/2.0)*$p} }
proc gx {cx nf p i} { expr {$cx + ($i - ($nf-1)/2.0)*$p} }
# a device's diffusion width: nf fingers at pitch p
proc dw {nf p} { expr {$nf*$p + 0.29} }
# metal1 bar over a device's gate pads, on the top (side t) or bottom (b) of a diffusion of
# half-height hw centred on (cx, cy); gp is the generator's gate-to-poly-contact distance
proc gatebar {cx cy nf p hw gp side {x1 ""} {x2 ""}} {
    if {$x1 eq ""} { set x1 [expr {[gx $cx $nf $p 0] - 0.48}] }
    if {$x2 eq ""} { set x2 [expr {[gx $cx $nf $p [expr {$nf-1}]] + 0.48}] }
    if {$side eq "t"} {
        r m1 $x1 [expr {$cy+$hw+$gp-0.115}] $x2 [expr {$cy+$hw+$gp+0.345}]
    } else {
        r m1 $x1 [expr {$cy-$hw-$gp-0.345}] $x2 [expr {$cy-$hw-$gp+0.115}]
    }
}

# ---------------------------------------------------------------- the OTAs' rows and quads
# (olf_ota_lna and olf_ota_flt: their NMOS rows hang from rails between the vss frame's sides at
# +-XF, and their input quads take each unit's gate to a track)
# the quad's gate channels: a gate bar reaches its near track on metal2 straight up or down,
# its far track by a metal1 jumper under the near one
proc direct {x ybar ytrack} {
    v1 $x $ybar
    r m2 [expr {$x-0.2}] [expr {min($ybar,$ytrack)-0.19}] [expr {$x+0.2}] [expr {max($ybar,$ytrack)+0.19}]
}
proc jumper {x ybar ytrack} {
    r m1 [expr {$x-0.2}] [expr {min($ybar,$ytrack)-0.2}] [expr {$x+0.2}] [expr {max($ybar,$ytrack)+0.2}]
    v1 $x $ytrack
}
# a row's rail under its diffusion: p+ tap, metal1 of width rw up to yc - 2.85, metal2 over it,
# joined by via1 groups along it; frame to frame
proc rail {yc rw name} {
    global XF
    set y2 [expr {$yc - 2.85}]
    set y1 [expr {$y2 - $rw}]
    set ym [expr {($y1 + $y2)/2.0}]
    tapbar p [expr {-$XF-1.0}] [expr {$ym-0.3}] [expr {$XF+1.0}] [expr {$ym+0.3}] 1 0.3 $rw
    r m2 [expr {-$XF}] $y1 $XF $y2
    set n [expr {int(floor(2*$XF/12.0))}]
    for {set i 0} {$i <= $n} {incr i} {
        set x [expr {-$XF + 0.8 + $i*(2*$XF - 1.6)/$n}]
        vias 1 $name [expr {$x-0.6}] [expr {$y1+0.15}] [expr {$x+0.6}] [expr {$y2-0.15}]
    }
    strap $name m1 $rw
    strap $name m2 $rw
}
# source strips (odd) of a device of nf fingers at pitch p on a row down to its rail
proc sources_down {cx nf yc p} {
    for {set k 1} {$k <= $nf} {incr k 2} {
        set x [sx $cx $nf $p $k]
        r m1 [expr {$x-0.115}] [expr {$yc-2.95}] [expr {$x+0.115}] [expr {$yc-2.4}]
    }
}

# ---------------------------------------------------------------- write and check
# The GDS is written before Magic's DRC runs: in Magic 8.3.629 a `drc check` first makes
# `gds write` leave out the RPM layer (86/20), and every high-poly resistor then reads back as
# res_generic_po. Prints the cell's size and Magic's DRC count in the top cell, then quits.
proc finish {top} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s: %.2f x %.2f um" $top [magic::i2u [expr {$x2-$x1}]] [magic::i2u [expr {$y2-$y1}]]]
    gds write $top
    drc style drc(full)
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        incr n [llength $boxes]
        puts "  drc: [llength $boxes] x $why, first at [lmap v [lindex $boxes 0] {format %.2f [magic::i2u $v]}]"
    }
    puts "$top: Magic DRC (full rules), errors in the top cell: $n"
    quit -noprompt
}
