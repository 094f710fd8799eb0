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

# the output stage's sinks: SINK_NF fingers (pitch p) a unit, two units a device, crossed over
# the rows at yc1 and yc0 (the lower one on the bottom rail): the outp device's drains run left to
# the outp lane on the row's upper strap, the outn device's right on the lower; the gate bar fed
# from the lane at lb (the OTA's NMOS bias net); a dummy at each row end
proc sinks {p lb} {
    global yc0 yc1 xs xds XF SINK_NF L_outp L_outn
    set pp $p
    foreach {yc dirs} [list $yc1 [list [expr {-$xs}] l $xs r] $yc0 [list [expr {-$xs}] r $xs l]] {
        rail $yc [expr {$yc == $yc0 ? 3.0 : 1.6}] [expr {$yc == $yc0 ? "rail_bottom" : "rail_sinks"}]
        foreach {cx dir} $dirs {
            put ns $cx $yc
            sources_down $cx $SINK_NF $yc $pp
            if {$dir eq "l"} {
                set y [expr {$yc+1}]
                r m2 [expr {$L_outp-0.5}] [expr {$y-0.5}] [expr {[sx $cx $SINK_NF $pp $SINK_NF]+0.2}] [expr {$y+0.5}]
                vias 2 sink_outp [expr {$L_outp-0.4}] [expr {$y-0.4}] [expr {$L_outp+0.4}] [expr {$y+0.4}]
            } else {
                set y [expr {$yc-1}]
                r m2 [expr {[sx $cx $SINK_NF $pp 0]-0.2}] [expr {$y-0.5}] [expr {$L_outn+0.5}] [expr {$y+0.5}]
                vias 2 sink_outn [expr {$L_outn-0.4}] [expr {$y-0.4}] [expr {$L_outn+0.4}] [expr {$y+0.4}]
            }
            for {set k 0} {$k <= $SINK_NF} {incr k 2} { v1 [sx $cx $SINK_NF $pp $k] $y }
        }
        strap sink_drain m2 1.0
        gatebar [expr {-$xs}] $yc $SINK_NF $pp 2.5 0.275 t [expr {[gx [expr {-$xs}] $SINK_NF $pp 0]-0.48}] \
            [expr {[gx $xs $SINK_NF $pp [expr {$SINK_NF-1}]]+0.48}]
        set xf [gx $xs $SINK_NF $pp [expr {$SINK_NF-1}]]
        v1 $xf [expr {$yc+2.89}]
        r m2 [expr {$xf-0.2}] [expr {$yc+2.69}] [expr {$lb+0.5}] [expr {$yc+3.09}]
        v2 $lb [expr {$yc+2.89}]
        dummy n2 [expr {-$xds}] $yc [expr {-$XF-0.5}] [expr {$yc-3.0}] [expr {-$xds}] $yc
        dummy n2 $xds $yc $xds [expr {$yc-3.0}] [expr {$XF+0.5}] $yc
    }
}

# the output stage's source devices (nf fingers of pitch p at -+xm, one a side): each source strip
# (odd) on the S strap at yS by a via1 group, out to the n+ ring's side at -+XP; each drain strip
# (even) on the D strap at yD, out to the outp / outn lane; name prefixes the current table's lines
proc source_straps {xm nf p name} {
    global XP yS yD L_outp L_outn
    foreach s {-1 1} {
        set cx [expr {$s*$xm}]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [sx $cx $nf $p $k]
            if {$k % 2} {
                vias 1 ${name}_source_strip [expr {$x-0.13}] [expr {$yS+0.2}] [expr {$x+0.13}] [expr {$yS+1.4}]
            } else {
                vias 1 ${name}_drain_strip [expr {$x-0.13}] [expr {$yD+0.2}] [expr {$x+0.13}] [expr {$yD+1.4}]
            }
        }
        set xin [expr {$s < 0 ? [sx $cx $nf $p [expr {$nf-1}]]+0.2 : [sx $cx $nf $p 1]-0.2}]
        set xdin [expr {$s < 0 ? [sx $cx $nf $p $nf]+0.2 : [sx $cx $nf $p 0]-0.2}]
        set lane [expr {$s < 0 ? $L_outp : $L_outn}]
        r m2 [expr {$s*($XP-0.1)}] $yS $xin [expr {$yS+1.6}]
        vias 1 ${name}_source_ring [expr {$s*$XP-$s*0.1}] [expr {$yS+0.1}] [expr {$s*$XP-$s*1.9}] [expr {$yS+1.5}]
        r m2 [expr {$lane+$s*0.5}] $yD $xdin [expr {$yD+1.6}]
        vias 2 ${name}_drain_lane [expr {$lane-0.4}] [expr {$yD+0.1}] [expr {$lane+0.4}] [expr {$yD+1.5}]
    }
    strap ${name}_source m2 1.6
    strap ${name}_drain m2 1.6
}

# ---------------------------------------------------------------- the OTAs' input quad
# The pair's 16 units (PAIR_NF fingers of pitch p each, columns at qx) in four sub-rows centred on
# yc1a, yc1b, -yc1b and -yc1a, with their tail rails, gate channels, tracks, and the row ends'
# dummies; patterns, each sub-row's units as A or B, from the caller; dA and dB the first stage's drain nets of sides A (inp) and B (inn), whose lanes are
# L_dA and L_dB. Sets yT1 and yT2, the outer tracks' offsets, for the lanes' lower ends.
proc quad {p dA dB} {
    global qx patterns PAIR_NF hw ytd yrail qend xdq XF L_inp L_inn yc1a yc1b yT1 yT2
    upvar #0 L_$dA lA L_$dB lB
    # Sub-rows, top to bottom: 1a and 1b (A B B A), 2a and 2b (B A A B); device columns at qx.
    # Tail rails between 1a and 1b and between 2a and 2b take the source strips (odd) of both;
    # the gate channels: T above 1a, M between 1b and 2a, B below 2b.
    # Each sub-row's pattern (the caller's patterns: A, inp and dA; B, inn and dB) alone decides
    # each unit's drain strap and gate track: the quad's common centroid.
    # each sub-row: centre, gate side, the drain straps' y for A and for B, then its gate channel:
    # the gate bar's y, the near track's net and y, the far track's y, and the jumpers' x offset
    set subrows [list \
        [list 1a $yc1a t [expr {$yc1a+$hw/2}] [expr {$yc1a-$hw/2}] [expr {$ytd+0.39}] inp [expr {$ytd+1.45}] [expr {$ytd+2.65}] 0] \
        [list 1b $yc1b b [expr {$yc1b-$hw/2}] [expr {$yc1b+$hw/2}] 1.81 inn 0.55 -0.55 -5] \
        [list 2a [expr {-$yc1b}] t [expr {-$yc1b+$hw/2}] [expr {-$yc1b-$hw/2}] -1.81 inp -0.55 0.55 5] \
        [list 2b [expr {-$yc1a}] b [expr {-$yc1a-$hw/2}] [expr {-$yc1a+$hw/2}] [expr {-$ytd-0.39}] inn [expr {-$ytd-1.45}] [expr {-$ytd-2.65}] 0]]
    foreach row $subrows {
        lassign $row name yc side ya yb_
        foreach cx $qx s [dict get $patterns $name] {
            put pair$side $cx $yc
            # drains (even strips) on their side's strap
            for {set k 0} {$k <= $PAIR_NF} {incr k 2} {
                v1 [sx $cx $PAIR_NF $p $k] [expr {$s eq "A" ? $ya : $yb_}]
            }
            gatebar $cx $yc $PAIR_NF $p $hw 0.275 $side
        }
        foreach cx [list [expr {-$xdq}] $xdq] { put dum$side $cx $yc }
        # side A's drain straps run out to the left lane, side B's to the right one
        r m2 [expr {$lA-0.5}] [expr {$ya-0.4}] $qend [expr {$ya+0.4}]
        r m2 [expr {-$qend}] [expr {$yb_-0.4}] [expr {$lB+0.5}] [expr {$yb_+0.4}]
        vias 2 quad_$dA [expr {$lA-0.4}] [expr {$ya-0.35}] [expr {$lA+0.4}] [expr {$ya+0.35}]
        vias 2 quad_$dB [expr {$lB-0.4}] [expr {$yb_-0.35}] [expr {$lB+0.4}] [expr {$yb_+0.35}]
    }
    # tail rails at y = +-yrail, each with a p+ tap under it (local interconnect only, out to the
    # frame's); source strips
    foreach yr [list $yrail [expr {-$yrail}]] {
        r m1 [expr {-$qend}] [expr {$yr-0.5}] $qend [expr {$yr+0.5}]
        tapbar p [expr {-$XF-1.0}] [expr {$yr-0.3}] [expr {$XF+1.0}] [expr {$yr+0.3}] 0 0.6
    }
    strap tail_rail m1 1.0
    foreach cx $qx {
        for {set k 1} {$k <= $PAIR_NF} {incr k 2} {
            set x [sx $cx $PAIR_NF $p $k]
            foreach s {1 -1} {
                r m1 [expr {$x-0.115}] [expr {$s*$yrail+0.45}] [expr {$x+0.115}] [expr {$s*$yrail+1.1}]
                r m1 [expr {$x-0.115}] [expr {$s*$yrail-1.1}] [expr {$x+0.115}] [expr {$s*$yrail-0.45}]
            }
        }
    }
    # gate channels (direct and jumper, layout/draw.tcl). T: inp near, inn far. M: inn near 1b, inp
    # near 2a. B: inn near, inp far. Each side so has four direct and four jumped connections. (Only
    # metal1 and metal2 inside the quad: the Cc MIMs lie over it.)
    foreach row $subrows {
        lassign $row name yc side ya yb_ ybar near ynear yfar joff
        foreach cx $qx s [dict get $patterns $name] {
            if {($s eq "A") == ($near eq "inp")} {
                direct $cx $ybar $ynear
            } else {
                jumper [expr {$cx+$joff}] $ybar $yfar
            }
        }
    }
    # tracks across the whole quad, so that each sees both MIM arrays alike: inp's out to the left
    # lane, inn's to the right one
    set yT1 [expr {$ytd+1.45}]; set yT2 [expr {$ytd+2.65}]
    foreach {net y} [list inp $yT1 inn $yT2 inn 0.55 inp -0.55 inn [expr {-$yT1}] inp [expr {-$yT2}]] {
        if {$net eq "inp"} {
            r m2 [expr {$L_inp-0.5}] [expr {$y-0.25}] $qend [expr {$y+0.25}]
            v2 $L_inp $y
        } else {
            r m2 [expr {-$qend}] [expr {$y-0.25}] [expr {$L_inn+0.5}] [expr {$y+0.25}]
            v2 $L_inn $y
        }
    }
    # p+ tap in the M channel, under its tracks (local interconnect only, out to the frame's)
    tapbar p [expr {-$XF-1.0}] -0.3 [expr {$XF+1.0}] 0.3 0 0.6
    # dummies: gate, drain and source on the frame (vss)
    foreach row $subrows {
        lassign $row name yc side
        foreach cx [list [expr {-$xdq}] $xdq] {
            if {$cx < 0} {
                set x1 [expr {-$XF-0.5}]; set x2 [expr {[sx $cx 2 $p 2] + 0.115}]
            } else {
                set x1 [expr {[sx $cx 2 $p 0] - 0.115}]; set x2 [expr {$XF+0.5}]
            }
            gatebar $cx $yc 2 $p $hw 0.275 $side $x1 $x2
            set ye [expr {$side eq "t" ? $yc+$hw : $yc-$hw}]
            for {set k 0} {$k <= 2} {incr k} {
                set x [sx $cx 2 $p $k]
                if {$side eq "t"} {
                    r m1 [expr {$x-0.115}] [expr {$ye-0.1}] [expr {$x+0.115}] [expr {$ye+0.3}]
                } else {
                    r m1 [expr {$x-0.115}] [expr {$ye-0.3}] [expr {$x+0.115}] [expr {$ye+0.1}]
                }
            }
        }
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
