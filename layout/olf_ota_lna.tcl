# olf_ota_lna: the LNA's two-stage Miller OTA, drawn on the kit's device generators.
# `make layout` runs this in build/layout (magic -dnull -noconsole, the kit's magicrc) and gets
# olf_ota_lna.gds there (161 x 181 um). Each device is one cell from sky130::*_draw; the top cell
# places them and draws the wires. Units are um; the input pair's quad is centred on (0, 0).
#
# Floorplan, bottom to top:
#   NMOS rows     the tail row (MS1, MT in two halves round MN0, MS2) and two rows of the
#                 second-stage sinks, M10 and M11 crossed (M10a M11a over M11b M10b)
#   input quad    M1a..M1d (A, inp) and M2a..M2d (B, inn) as ABBA over BAAB, in four sub-rows
#                 of 20 um fingers (A B B A twice over B A A B twice), a dummy at each sub-row's
#                 ends, tail rails between the sub-rows, a p+ guard ring round it; the Miller
#                 MIMs CCP and CCN over it (its wiring stays on metal1 and metal2)
#   PMOS row      M8 M3 MC3 MP0 | MP1 MC4 M4 M9 in one n-well, an n+ ring (vdd) round it
#   CMFB band     RZP | CCMP | MCT1 MC1 | RCMP, RCMN and RDEG in a ring | MC2 MCT2 | CCMN | RZN
# Trunks (metal3, vertical) beside the quad: inp and x1p on the left, inn and x1n on the right,
# outp and outn outside them. Metal1 and metal2 run inside the rows, metal2 horizontal and
# metal3 vertical between them; metal4 joins the MIMs' plates (zp, zn, outp, outn, cms).

set top olf_ota_lna
# `load` would read a cell left on disk by an earlier run: start from none (this runs in
# build/layout, the script's own run folder)
foreach f [glob -nocomplain ${top}.mag ${top}_*.mag] { file delete $f }

# ---------------------------------------------------------------- local procs: boxes, vias, taps
proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# via1 (m1-m2), via2 (m2-m3), via3 (m3-m4), centred on (x, y), with the kit's enclosures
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
# a stack of vias from metal `from` up to metal `to` (1..4) at (x, y)
proc stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} { v$m $x $y }
    # a metal3 landing passed through is padded to metal3's minimum area
    if {$from < 3 && $to > 3} {
        r m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    }
}
# a tap bar 0.6 um wide from (x1, y1) to (x2, y2), horizontal or vertical: diffusion, contact,
# local interconnect, mcon and metal1 (metal 0: local interconnect only; contacts kept cin from
# the ends). type p: p+ on the substrate (vss); n: n+ in the n-well (vdd)
proc tapbar {type x1 y1 x2 y2 {metal 1} {cin 0}} {
    if {$type eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    set horiz [expr {($x2 - $x1) > ($y2 - $y1)}]
    set xc [expr {($x1 + $x2)/2.0}]
    set yc [expr {($y1 + $y2)/2.0}]
    r $d $x1 $y1 $x2 $y2
    if {$horiz} {
        r $c [expr {$x1+0.2+$cin}] [expr {$yc-0.085}] [expr {$x2-0.2-$cin}] [expr {$yc+0.085}]
        r li [expr {$x1+0.12}] [expr {$yc-0.17}] [expr {$x2-0.12}] [expr {$yc+0.17}]
        if {$metal} {
            r viali [expr {$x1+0.35+$cin}] [expr {$yc-0.085}] [expr {$x2-0.35-$cin}] [expr {$yc+0.085}]
            r m1 [expr {$x1+0.29}] [expr {$yc-0.145}] [expr {$x2-0.29}] [expr {$yc+0.145}]
        }
    } else {
        r $c [expr {$xc-0.085}] [expr {$y1+0.2+$cin}] [expr {$xc+0.085}] [expr {$y2-0.2-$cin}]
        r li [expr {$xc-0.17}] [expr {$y1+0.12}] [expr {$xc+0.17}] [expr {$y2-0.12}]
        if {$metal} {
            r viali [expr {$xc-0.085}] [expr {$y1+0.35+$cin}] [expr {$xc+0.085}] [expr {$y2-0.35-$cin}]
            r m1 [expr {$xc-0.145}] [expr {$y1+0.29}] [expr {$xc+0.145}] [expr {$y2-0.29}]
        }
    }
}
# a ring of tap bars whose outer edge is (x1, y1)-(x2, y2); the sides abut the top and bottom
# bars, their contacts kept clear of the corners
proc ring {type x1 y1 x2 y2} {
    tapbar $type $x1 $y1 $x2 [expr {$y1+0.6}]
    tapbar $type $x1 [expr {$y2-0.6}] $x2 $y2
    tapbar $type $x1 [expr {$y1+0.6}] [expr {$x1+0.6}] [expr {$y2-0.6}] 1 0.2
    tapbar $type [expr {$x2-0.6}] [expr {$y1+0.6}] $x2 [expr {$y2-0.6}] 1 0.2
}
proc lab {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# ---------------------------------------------------------------- device cells
# dev NAME KIND PARAMS REFLAYER: draws the device in its own cell with the kit's generator and
# keeps the centre of REFLAYER's bounding box (the diffusion, the resistor body or the MIM), by
# which `put` places it.
array set ref {}
proc dev {name kind params reflayer} {
    global top ref
    load ${top}_$name
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $reflayer
    lassign [select bbox] x1 y1 x2 y2
    select clear
    # (internal units change scale during a run: convert at once)
    set ref($name) [list [expr {([magic::i2u $x1]+[magic::i2u $x2])/2.0}] \
                        [expr {([magic::i2u $y1]+[magic::i2u $y2])/2.0}]]
    load $top
}
proc put {name x y} {
    global top ref
    lassign $ref($name) rx ry
    box values 0 0 0 0
    getcell ${top}_$name child ${rx}um ${ry}um parent ${x}um ${y}um
}
# strip k (0..nf) and gate i (0..nf-1) of a device of nf fingers at pitch p centred on cx;
# the generator puts a drain on strip 0, so even strips are one terminal and odd strips the other
proc sx {cx nf p k} { expr {$cx + ($k - $nf/2.0)*$p} }
proc gx {cx nf p i} { expr {$cx + ($i - ($nf-1)/2.0)*$p} }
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

load $top


# ---------------------------------------------------------------- devices
# input pair: each of M1a..M2d is W = 1000 as 50 fingers of 20 um (L = 1), drawn as two units
# of 25 fingers one above the other, so that no n-diffusion lies over 15 um from a p-tap (LU.2).
# Top-gated units face a gate channel above, bottom-gated ones one below. Dummies: 2 fingers.
dev pairt sky130_fd_pr__nfet_01v8 {w 20 l 1 nf 25 guard 0 topc 1 botc 0} ndiff
dev pairb sky130_fd_pr__nfet_01v8 {w 20 l 1 nf 25 guard 0 topc 0 botc 1} ndiff
dev dumt  sky130_fd_pr__nfet_01v8 {w 20 l 1 nf 2 guard 0 topc 1 botc 0} ndiff
dev dumb  sky130_fd_pr__nfet_01v8 {w 20 l 1 nf 2 guard 0 topc 0 botc 1} ndiff
# NMOS mirror devices: every finger W = 5, L = 1, as MN0's, so the mirror ratios are finger counts
dev n1  sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 1 guard 0 topc 1 botc 0} ndiff
dev n2  sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 2 guard 0 topc 1 botc 0} ndiff
dev n4  sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 4 guard 0 topc 1 botc 0} ndiff
dev n45 sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 45 guard 0 topc 1 botc 0} ndiff
dev n55 sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 55 guard 0 topc 1 botc 0} ndiff
# PMOS: M3/M4 141 um as 23 fingers; MC3/MC4 12 um as 2; MP0/MP1 4 um; M8/M9 240 um as 24 fingers
# of 10 um at L = 0.25 (the generator alternates their gate contacts top and bottom)
dev m3  sky130_fd_pr__pfet_01v8 {w 6.13 l 1 nf 23 guard 0 topc 0 botc 1} pdiff
dev mc3 sky130_fd_pr__pfet_01v8 {w 6 l 1 nf 2 guard 0 topc 0 botc 1} pdiff
dev mp  sky130_fd_pr__pfet_01v8 {w 4 l 1 nf 1 guard 0 topc 0 botc 1} pdiff
dev m8  sky130_fd_pr__pfet_01v8 {w 10 l 0.25 nf 24 guard 0} pdiff

# ---------------------------------------------------------------- input quad
# Sub-rows, top to bottom: 1a and 1b (A B B A), 2a and 2b (B A A B); device columns at qx.
# Tail rails between 1a and 1b and between 2a and 2b take the source strips (odd) of both;
# the gate channels: T above 1a, M between 1b and 2a, B below 2b.
set pnf 25
set pp 1.29
set qx {-50.31 -16.77 16.77 50.31}
# Each sub-row: name, centre, gate side, pattern (A: inp and x1p, B: inn and x1n), the drain
# straps' y for A and for B, then its gate channel: the gate bar's y, the near track's net and y,
# the far track's y, and the x offset of the jumpers to the far track. The pattern alone decides
# each device's drain strap and gate track.
#             name  centre side pattern    A x1p  B x1n   bar    near      far    jumper
set subrows {{1a  34.2  t  {A B B A}  39.2  29.2   44.59 inp  45.65  46.85  0}
             {1b  12.2  b  {A B B A}   7.2  17.2    1.81 inn   0.55  -0.55 -5}
             {2a -12.2  t  {B A A B}  -7.2 -17.2   -1.81 inp  -0.55   0.55  5}
             {2b -34.2  b  {B A A B} -39.2 -29.2  -44.59 inn -45.65 -46.85  0}}
foreach row $subrows {
    lassign $row name yc side pat ya yb
    foreach cx $qx s $pat {
        put pair$side $cx $yc
        # drains (even strips) on their side's strap
        for {set k 0} {$k <= $pnf} {incr k 2} {
            v1 [sx $cx $pnf $pp $k] [expr {$s eq "A" ? $ya : $yb}]
        }
        gatebar $cx $yc $pnf $pp 10 0.275 $side
    }
    foreach cx {-69.015 69.015} { put dum$side $cx $yc }
    # x1p straps run out to the left trunk, x1n straps to the right one
    r m2 -77.0 [expr {$ya-0.4}] 66.6 [expr {$ya+0.4}]
    r m2 -66.6 [expr {$yb-0.4}] 77.0 [expr {$yb+0.4}]
    v2 -76.5 $ya
    v2 76.5 $yb
}
# tail rails at y = +-23.2, each with a p+ tap under it (local interconnect only); source strips
foreach yr {23.2 -23.2} {
    r m1 -66.6 [expr {$yr-0.5}] 66.6 [expr {$yr+0.5}]
    tapbar p -72.6 [expr {$yr-0.3}] 72.6 [expr {$yr+0.3}] 0 0.6
}
foreach cx $qx {
    for {set k 1} {$k <= $pnf} {incr k 2} {
        set x [sx $cx $pnf $pp $k]
        foreach {y1 y2} {23.65 24.3  22.1 22.75  -22.75 -22.1  -24.3 -23.65} {
            r m1 [expr {$x-0.115}] $y1 [expr {$x+0.115}] $y2
        }
    }
}
# gate channels. The near track is metal2 straight from the gate bar; the far one is reached
# under it by a metal1 jumper. T: inp near, inn far. M: inn near 1b, inp near 2a. B: inn near,
# inp far. Each side so has four direct and four jumped connections. (Only metal1 and metal2
# inside the quad: the Cc MIMs lie over it.)
proc direct {x ybar ytrack} {
    v1 $x $ybar
    r m2 [expr {$x-0.2}] [expr {min($ybar,$ytrack)-0.19}] [expr {$x+0.2}] [expr {max($ybar,$ytrack)+0.19}]
}
proc jumper {x ybar ytrack} {
    r m1 [expr {$x-0.2}] [expr {min($ybar,$ytrack)-0.2}] [expr {$x+0.2}] [expr {max($ybar,$ytrack)+0.2}]
    v1 $x $ytrack
}
foreach row $subrows {
    lassign $row name yc side pat ya yb ybar near ynear yfar joff
    foreach cx $qx s $pat {
        if {($s eq "A") == ($near eq "inp")} {
            direct $cx $ybar $ynear
        } else {
            jumper [expr {$cx+$joff}] $ybar $yfar
        }
    }
}
# tracks across the whole quad, so that each sees both MIM arrays alike
r m2 -74.5 45.4 66.6 45.9
r m2 -66.6 46.6 74.5 47.1
r m2 -66.6 0.3 74.5 0.8
r m2 -74.5 -0.8 66.6 -0.3
r m2 -66.6 -45.9 74.5 -45.4
r m2 -74.5 -47.1 66.6 -46.6
# p+ tap in the M channel, under its tracks (local interconnect only, tied to the ring)
tapbar p -72.6 -0.3 72.6 0.3 0 0.6
# inp and inn trunks (metal3) inside the x1p and x1n trunks
r m3 -74.5 -47.1 -73.5 45.9
foreach y {45.65 -0.55 -46.85} { v2 -74 $y }
r m3 73.5 -45.9 74.5 47.1
foreach y {46.85 0.55 -45.65} { v2 74 $y }
# dummies: gate, drain and source on the guard ring (vss)
foreach row $subrows {
    lassign $row name yc side
    foreach cx {-69.015 69.015} {
        if {$cx < 0} {
            set x1 -72.6; set x2 [expr {[sx $cx 2 $pp 2] + 0.115}]
        } else {
            set x1 [expr {[sx $cx 2 $pp 0] - 0.115}]; set x2 72.6
        }
        gatebar $cx $yc 2 $pp 10 0.275 $side $x1 $x2
        set ye [expr {$side eq "t" ? $yc+10 : $yc-10}]
        for {set k 0} {$k <= 2} {incr k} {
            set x [sx $cx 2 $pp $k]
            if {$side eq "t"} {
                r m1 [expr {$x-0.115}] [expr {$ye-0.1}] [expr {$x+0.115}] [expr {$ye+0.3}]
            } else {
                r m1 [expr {$x-0.115}] [expr {$ye-0.3}] [expr {$x+0.115}] [expr {$ye+0.1}]
            }
        }
    }
}
# guard ring round the quad (p+, vss), continued down both sides past the NMOS rows
ring p -72.9 -48.3 72.9 48.3
tapbar p -72.9 -73.2 -72.3 -48.3 1 0.2
tapbar p 72.3 -73.2 72.9 -48.3 1 0.2
# the tail goes down to MT in three metal1 lines in the gaps between the device columns, then on
# metal2 over the ring
foreach x {-33.54 0 33.54} {
    r m1 [expr {$x-0.2}] -47.45 [expr {$x+0.2}] 23.2
    v1 $x -47.45
    r m2 [expr {$x-0.3}] -51.5 [expr {$x+0.3}] -47.27
}

# ---------------------------------------------------------------- NMOS rows
# tail row (diffusion -55 to -50): MS1 | MT (45 fingers) | MN0 | MT (45) | MS2; then M10a | M11a
# (-63.4 to -58.4) and M11b | M10b (-71.8 to -66.8). Gates on top (nb), sources down to a p+ tap
# bar under each row, drains on metal2 straps.
proc nrow {devs yc} {
    global pp
    foreach {cell cx nf} $devs {
        put $cell $cx $yc
        for {set k 1} {$k <= $nf} {incr k 2} {
            set x [sx $cx $nf $pp $k]
            r m1 [expr {$x-0.115}] [expr {$yc-3.6}] [expr {$x+0.115}] [expr {$yc-2.4}]
        }
    }
    tapbar p -72.3 [expr {$yc-3.9}] 72.3 [expr {$yc-3.3}] 1 0.3
    r m1 -72.6 [expr {$yc-3.745}] 72.6 [expr {$yc-3.455}]
}
set tailrow {n1 -62.565 1  n45 -31.605 45  n2 0 2  n45 31.605 45  n1 62.565 1}
nrow $tailrow -52.5
gatebar -62.565 -52.5 1 $pp 2.5 0.275 t -63.045 63.045
foreach cx {-31.605 31.605} {
    for {set k 0} {$k <= 45} {incr k 2} { v1 [sx $cx 45 $pp $k] -51.5 }
}
r m2 -60.6 -51.9 60.6 -51.1
# MN0, the diode: its drains (even) up to the gate bar
foreach k {0 2} {
    set x [sx 0 2 $pp $k]
    r m1 [expr {$x-0.115}] -50.1 [expr {$x+0.115}] -49.7
}
# MS1 and MS2 (start sinks) to the x1p and x1n trunks
v1 [sx -62.565 1 $pp 0] -53.5
r m2 -77.0 -53.9 [expr {[sx -62.565 1 $pp 0]+0.2}] -53.1
v2 -76.5 -53.5
v1 [sx 62.565 1 $pp 0] -53.5
r m2 [expr {[sx 62.565 1 $pp 0]-0.2}] -53.9 77.0 -53.1
v2 76.5 -53.5
# second-stage sinks, 110 fingers each as two units of 55, crossed over two rows: M10 (outp)
# drains run left to the outp trunk on the row's upper strap, M11 (outn) drains right on the lower
foreach {yc dirs} {-60.9 {-36.12 l 36.12 r}  -69.3 {-36.12 r 36.12 l}} {
    nrow {n55 -36.12 55  n55 36.12 55} $yc
    gatebar -36.12 $yc 55 $pp 2.5 0.275 t -71.43 71.43
    foreach {cx dir} $dirs {
        if {$dir eq "l"} {
            set y [expr {$yc+1}]
            r m2 -80.5 [expr {$y-0.4}] [expr {[sx $cx 55 $pp 54]+0.2}] [expr {$y+0.4}]
            v2 -80 $y
        } else {
            set y [expr {$yc-1}]
            r m2 [expr {[sx $cx 55 $pp 0]-0.2}] [expr {$y-0.4}] 80.5 [expr {$y+0.4}]
            v2 80 $y
        }
        for {set k 0} {$k <= 55} {incr k 2} { v1 [sx $cx 55 $pp $k] $y }
    }
}

# ---------------------------------------------------------------- PMOS row
# One n-well (49.4 to 65) with an n+ ring on vdd. Diffusions start at y = 52.7; gates below on
# metal1 bars (M8/M9 also above: their contacts alternate), sources up to the ring's top bar,
# drains on metal2 straps. Left to right: M8 M3 MC3 MP0 | MP1 MC4 M4 M9.
set yp 52.7
r nwell -66.7 49.4 66.7 65.0
ring n -66.5 49.6 66.5 64.8
put m8 -58 [expr {$yp+5}]
put m8 58 [expr {$yp+5}]
put m3 -23.14 [expr {$yp+3.065}]
put m3 23.14 [expr {$yp+3.065}]
put mc3 -5.225 [expr {$yp+3}]
put mc3 5.225 [expr {$yp+3}]
put mp -1.5 [expr {$yp+2}]
put mp 1.5 [expr {$yp+2}]
# sources (odd strips) of the L = 1 devices up to the ring
foreach {cx nf ytop} {-23.14 23 58.83  23.14 23 58.83  -5.225 2 58.7  5.225 2 58.7  -1.5 1 56.7  1.5 1 56.7} {
    for {set k 1} {$k <= $nf} {incr k 2} {
        set x [sx $cx $nf $pp $k]
        r m1 [expr {$x-0.115}] [expr {$ytop-0.1}] [expr {$x+0.115}] 64.6
    }
}
# M3 and M4 drains: x1p and x1n straps at y 55.7, out to the trunks
foreach cx {-23.14 23.14} {
    for {set k 0} {$k <= 23} {incr k 2} { v1 [sx $cx 23 $pp $k] 55.7 }
}
r m2 -77.0 55.3 [expr {[sx -23.14 23 $pp 22]+0.2}] 56.1
r m2 [expr {[sx 23.14 23 $pp 0]-0.2}] 55.3 77.0 56.1
v2 -76.5 55.7
v2 76.5 55.7
# M8 and M9 (pitch 0.54): sources (odd) on a strap at 57.7 to the ring's side bar, drains (even)
# on a strap at 60.2 to the outp and outn trunks; gate bars above and below, joined at the inner
# end, and fed from the x1p and x1n trunks on the lower bar's outer end
set p8 0.54
foreach cx {-58 58} {
    for {set k 1} {$k <= 24} {incr k 2} { v1 [sx $cx 24 $p8 $k] 57.7 }
    for {set k 0} {$k <= 24} {incr k 2} { v1 [sx $cx 24 $p8 $k] 60.2 }
}
r m2 -66.4 57.3 [expr {[sx -58 24 $p8 23]+0.2}] 58.1
r m2 [expr {[sx 58 24 $p8 1]-0.2}] 57.3 66.4 58.1
v1 -66.2 57.7
v1 66.2 57.7
r m2 -80.5 59.8 [expr {[sx -58 24 $p8 24]+0.2}] 60.6
r m2 [expr {[sx 58 24 $p8 0]-0.2}] 59.8 80.5 60.6
v2 -80 60.2
v2 80 60.2
# gate bars: top pads on odd fingers, bottom pads on even ones
foreach cx {-58 58} {
    set s [expr {$cx < 0 ? 1 : -1}]
    # the joint at the inner end, 7.1 um from the centre
    set xj [expr {$cx + $s*7.1}]
    if {$cx < 0} {
        gatebar $cx 57.7 24 $p8 5 0.32 t [expr {[gx $cx 24 $p8 1]-0.145}] [expr {$xj+0.2}]
        gatebar $cx 57.7 24 $p8 5 0.32 b [expr {[gx $cx 24 $p8 0]-0.145}] [expr {$xj+0.2}]
        set xv [gx $cx 24 $p8 0]
    } else {
        gatebar $cx 57.7 24 $p8 5 0.32 t [expr {$xj-0.2}] [expr {[gx $cx 24 $p8 23]+0.145}]
        gatebar $cx 57.7 24 $p8 5 0.32 b [expr {$xj-0.2}] [expr {[gx $cx 24 $p8 22]+0.145}]
        set xv [gx $cx 24 $p8 22]
    }
    r m1 [expr {$xj-0.2}] 52.035 [expr {$xj+0.2}] 63.365
    v1 $xv 52.265
}
r m2 -77.0 52.065 [expr {[gx -58 24 $p8 0]+0.2}] 52.465
r m2 [expr {[gx 58 24 $p8 22]-0.2}] 52.065 77.0 52.465
v2 -76.5 52.265
v2 76.5 52.265
# M3 + MC3 gate bar (vcmfb; MC3's drains, the even strips, down to it), MP0 + MP1 (ibias; MP0's
# drain down to it), MC4 (cmr; its drains down), M4 (vcmfb)
gatebar -23.14 55.765 23 $pp 3.065 0.32 b [expr {[gx -23.14 23 $pp 0]-0.48}] [expr {[sx -5.225 2 $pp 2]+0.2}]
gatebar -1.5 54.7 1 $pp 2 0.32 b [expr {[sx -1.5 1 $pp 0]-0.2}] [expr {[gx 1.5 1 $pp 0]+0.48}]
gatebar 5.225 55.7 2 $pp 3 0.32 b [expr {[sx 5.225 2 $pp 0]-0.2}] [expr {[sx 5.225 2 $pp 2]+0.2}]
gatebar 23.14 55.765 23 $pp 3.065 0.32 b [expr {[gx 23.14 23 $pp 0]-0.48}] [expr {[gx 23.14 23 $pp 22]+0.48}]
foreach x [list [sx -5.225 2 $pp 0] [sx -5.225 2 $pp 2] [sx -1.5 1 $pp 0] [sx 5.225 2 $pp 0] [sx 5.225 2 $pp 2]] {
    r m1 [expr {$x-0.115}] 52.4 [expr {$x+0.115}] 52.8
}
# vcmfb: MC3's bar to M4's on metal2 below the row, and up to MC1 on metal3
v1 -5.225 52.265
v1 23.14 52.265
r m2 -5.425 50.8 -5.025 52.45
r m2 22.94 50.8 23.34 52.45
r m2 -5.425 50.8 23.34 51.3
# trunks: x1p and x1n (inside), outp and outn (outside)
r m3 -77.0 -53.9 -76.0 56.1
r m3 76.0 -53.9 77.0 56.1
r m3 -80.5 -70.7 -79.5 60.6
r m3 79.5 -70.7 80.5 60.6
# ibias: a metal3 stub below the row for the port
stack 0 52.265 1 3
r m3 -0.2 49.0 0.2 52.45
# nb: MP1's drain (metal2 jog, clear of MP1's source) up on metal2 at x = 2 to the CMFB tails,
# and down on metal3 to a metal2 line under the row that runs left to a metal3 line between the
# outp and x1p trunks, which feeds the three NMOS rows' gate bars from their left ends
v1 [sx 1.5 1 $pp 0] 54.7
r m2 [expr {[sx 1.5 1 $pp 0]-0.2}] 54.5 2.2 54.9
r m2 1.8 54.5 2.2 77.8
v2 2.0 54.7
r m3 1.8 48.95 2.2 54.7
v2 2.0 48.95
r m2 -78.45 48.75 2.2 49.15
v2 -78.25 48.95
r m3 -78.45 -66.41 -78.05 48.95
foreach {y xb} {-49.61 -62.8  -58.01 -71.1  -66.41 -71.1} {
    v2 -78.25 $y
    r m2 -78.45 [expr {$y-0.2}] [expr {$xb+0.2}] [expr {$y+0.2}]
    v1 $xb $y
}
# vss from the CMFB band down to the quad's ring, on metal3 at x = +-69 (clear of the MIMs)
foreach x {-69 69} {
    stack $x 48.0 1 3
    stack $x 69.9 1 3
    r m3 [expr {$x-0.3}] 48.0 [expr {$x+0.3}] 69.9
}

# ---------------------------------------------------------------- Cc over the quad
# CCP and CCN: 6 MIM units of 30 x 30 um each (10.9 pF), as 2 x 3 arrays from the generator (which
# joins each column's plates on metal4), over the input quad: CCP over its left half, CCN (the
# same array mirrored) over its right half. The cover is mirror-symmetric in x and y, so the
# quad's A and B devices see it alike (common centroid kept), and each of the quad's metal2
# lines runs under both arrays, so their coupling to outp and outn cancels differentially.
# Inside the quad only metal1 and metal2 are used (no via2 near a MIM: capm.8).
# Bottom plates: the columns' plates joined on metal3, the outer via3 strips to the outp / outn
# trunk on a metal4 bar at y = 0. Top plates: a metal4 bar above the array (zp, zn) to RZP / RZN.
dev cc sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 2 ny 3} mimcap
lassign $ref(cc) rx ry
box values 0 0 0 0
getcell ${top}_cc h child ${rx}um ${ry}um parent -32.7um 0um
put cc 32.7 0
foreach s {-1 1} {
    set xm [expr {$s*(32.7 - $rx)}]
    r m3 [expr {$xm-0.7}] -46.8 [expr {$xm+0.7}] 46.8
    foreach dx {-16.53 16.53} {
        set x [expr {$s*32.7 + $dx}]
        r m4 [expr {$x-0.26}] 47.0 [expr {$x+0.26}] 48.9
    }
    r m4 [expr {$s < 0 ? -52.3 : 15.91}] 47.9 [expr {$s < 0 ? -15.91 : 52.3}] 48.9
    v3 [expr {$s*80}] 0
    r m4 [expr {$s < 0 ? -80.16 : 65.37}] -0.5 [expr {$s < 0 ? -65.37 : 80.16}] 0.5
}

# ---------------------------------------------------------------- CMFB band (y 69.6 to 108)
# Above the PMOS row, left to right: RZP | CCMP | MCT1 MC1 | the sensing and degeneration
# resistors | MC2 MCT2 | CCMN | RZN, on one p+ tap bar (vss) at y 69.6.
# x1p and x1n: their trunks up to a metal2 channel (y 66.25) that runs out to RZP and RZN
r m3 -77.0 56.1 -76.0 66.5
r m3 76.0 56.1 77.0 66.5
v2 -76.5 66.25
v2 76.5 66.25
r m2 -76.7 66.05 -51.8 66.45
r m2 51.8 66.05 76.7 66.45
tapbar p -69.3 69.6 69.3 70.2 1 0.3
# outp and outn trunks up to the band
r m3 -80.5 60.6 -79.5 105.5
r m3 79.5 60.6 80.5 106.5
# CM pair and tails, W = 20 as 4 fingers each (diffusion 71 to 76): MCT1 MC1 left of the
# resistors, MC2 MCT2 right of them
foreach cx {-26.5 -20.45 20.45 26.5} { put n4 $cx 73.5 }
foreach cx {-26.5 26.5} {
    for {set k 1} {$k <= 4} {incr k 2} {
        set x [sx $cx 4 $pp $k]
        r m1 [expr {$x-0.115}] 69.9 [expr {$x+0.115}] 71.1
    }
}
# sc1: MCT1's drains (even) and MC1's sources (odd); sc2 the mirror. vcmfb: MC1's drains; cmr: MC2's
foreach {cx par y} {-26.5 0 72.5  -20.45 1 72.5  20.45 1 72.5  26.5 0 72.5  -20.45 0 74.5  20.45 0 74.5} {
    for {set k $par} {$k <= 4} {incr k 2} { v1 [sx $cx 4 $pp $k] $y }
}
r m2 -29.28 72.1 -16.8 72.9
r m2 16.8 72.1 29.28 72.9
r m2 -23.23 74.1 -17.67 74.9
r m2 17.67 74.1 23.23 74.9
foreach cx {-26.5 -20.45 20.45 26.5} { gatebar $cx 73.5 4 $pp 2.5 0.275 t }
# vcmfb and cmr from the PMOS row: metal3 up, metal2 out under the sc lines, metal3 up again
foreach s {-1 1} {
    set xr [expr {$s*5.225}]
    set xd [expr {$s*21.5}]
    v2 $xr 52.265
    r m3 [expr {$xr-0.2}] 52.265 [expr {$xr+0.2}] 67.3
    v2 $xr 67.3
    r m2 [expr {min($xr,$xd)-0.2}] 67.1 [expr {max($xr,$xd)+0.2}] 67.5
    v2 $xd 67.3
    r m3 [expr {$xd-0.2}] 67.3 [expr {$xd+0.2}] 74.5
    v2 $xd 74.5
}
v1 5.225 52.265
# nb to the tails' gates on metal2 at y 77.6 (from the metal2 line up from MP1 at x = 2)
foreach x {-26.5 26.5} {
    v1 $x 76.39
    r m2 [expr {$x-0.2}] 76.2 [expr {$x+0.2}] 77.8
}
r m2 -26.7 77.4 26.7 77.8
# MC1's gate (cms) and MC2's gate (vocm) on metal3
stack -20.6 76.39 1 3
stack 20.6 76.39 1 3
r m3 20.4 76.2 20.8 79.4
# sensing and degeneration resistors, in a p+ ring (x +-13.9, y 69.6 to 107.3). Units (bodies
# from y 72.9): RCMP1..4 and RCMN1..4, W = 1.5, L = 31 (6.97 k each at tt, 27.9 k a side), as
# P N N P | D D | P N N P; RDEG1 and RDEG2, W = 0.75, L = 12.76 (6.02 k each, 12.0 k). Each chain
# is a serpentine: links alternate top and bottom. Each unit is its own cell, so their RPM implants
# must stand 0.84 um apart (rpm.2): pitch 2.8.
tapbar p -13.9 106.7 13.9 107.3 1 0.3
tapbar p -13.9 70.2 -13.3 106.7 1 0.2
tapbar p 13.3 70.2 13.9 106.7 1 0.2
dev rcm  sky130_fd_pr__res_high_po_1p41 {w 1.5 l 31 guard 0} ppolyres
dev rdeg sky130_fd_pr__res_high_po_0p69 {w 0.75 l 12.76 guard 0} ppolyres
foreach x {-12.0 -9.2 -6.4 -3.6 3.6 6.4 9.2 12.0} { put rcm $x [expr {72.9 + 30.84/2}] }
foreach x {-1.1 1.1} { put rdeg $x [expr {72.9 + 12.60/2}] }
# heads: bottom vias at 71.35 (lo) and 72.3 (hi), top at 104.34 (lo) and 105.29 (hi)
proc link {xa xb y} {
    v1 $xa $y
    v1 $xb $y
    r m2 [expr {min($xa,$xb)-0.2}] [expr {$y-0.2}] [expr {max($xa,$xb)+0.2}] [expr {$y+0.2}]
}
link -12.0 -3.6 71.35
link 3.6 12.0 71.35
link -9.2 -6.4 72.3
link 6.4 9.2 72.3
link -3.6 3.6 104.34
link -6.4 6.4 105.29
link 9.2 12.0 104.34
link -1.1 1.1 86.11
# RDEG's ends: metal3 down under the tap bar and out to the sc1 and sc2 straps
foreach s {-1 1} {
    set x [expr {$s*1.1}]
    set xs [expr {$s*17.0}]
    stack $x 71.8 1 3
    r m3 [expr {$x-0.2}] 68.4 [expr {$x+0.2}] 71.8
    r m3 [expr {min($x,$xs)-0.2}] 68.4 [expr {max($x,$xs)+0.2}] 68.8
    r m3 [expr {$xs-0.2}] 68.4 [expr {$xs+0.2}] 72.5
    v2 $xs 72.5
}
# outp: from its trunk to RCMP1's top (and, lower, to CCMP's plate); outn: from its trunk to
# RCMN1's top over the heads (and to CCMN's plate)
v2 -80 105.29
link -80 -12.0 105.29
v2 80 106.3
r m2 -9.4 106.1 80.16 106.5
v1 -9.2 105.29
r m2 -9.4 105.09 -9.0 106.5
# cms: RCMP4 and RCMN4's tops (linked) to a metal3 line above the ring, which takes MC1's gate and
# the MIMs' top plates
v2 10.6 104.34
r m3 10.4 104.34 10.8 108.0
r m3 -38.2 107.6 38.2 108.0
r m3 -20.8 76.39 -20.4 108.0
# CCMP and CCMN: one 10 x 10 MIM each (0.21 pF) at x -+38, bottom plates (outp, outn) widened
# outwards to take a via2 clear of the MIM, top plates up on metal4 to the cms line
dev ccm sky130_fd_pr__cap_mim_m3_1 {w 10 l 10 nx 1 ny 1} mimcap
put ccm -38 79.0
lassign $ref(ccm) rx ry
box values 0 0 0 0
getcell ${top}_ccm h child ${rx}um ${ry}um parent 38um 79um
foreach s {-1 1} {
    r m3 [expr {$s < 0 ? -44.1 : 43.0}] 73.8 [expr {$s < 0 ? -43.0 : 44.1}] 84.2
    v2 [expr {$s*43.65}] 83.0
    r m2 [expr {$s < 0 ? -80.16 : 43.45}] 82.8 [expr {$s < 0 ? -43.45 : 80.16}] 83.2
    v2 [expr {$s*80}] 83.0
    r m4 [expr {$s*38-0.3}] 83.5 [expr {$s*38+0.3}] 108.0
    v3 [expr {$s*38}] 107.8
}
# RZP and RZN: W = 5, L = 3.33, 299 ohm at tt, each in a p+ ring at x -+52; bottom head from x1p /
# x1n (up from the channel), top head to zp / zn (down on metal4 to the Cc top-plate bar)
dev rz sky130_fd_pr__res_high_po_5p73 {w 5 l 3.33 guard 0} ppolyres
foreach s {-1 1} {
    set x [expr {$s*52}]
    put rz $x 76.0
    tapbar p [expr {$x-4.1}] 80.3 [expr {$x+4.1}] 80.9 1 0.3
    tapbar p [expr {$x-4.1}] 70.2 [expr {$x-3.5}] 80.3 1 0.2
    tapbar p [expr {$x+3.5}] 70.2 [expr {$x+4.1}] 80.3 1 0.2
    v1 $x 73.3
    r m2 [expr {$x-0.2}] 66.05 [expr {$x+0.2}] 73.5
    stack $x 78.7 1 4
    r m4 [expr {$x-0.3}] 47.9 [expr {$x+0.3}] 78.9
}

# ---------------------------------------------------------------- labels (ports, probed nets)
lab inp metal3 -74 20
lab inn metal3 74 20
lab outp metal3 -80 0
lab outn metal3 80 0
lab vocm metal3 20.6 79.0
lab ibias metal3 0 49.5
lab vdd metal1 0 64.5
lab vss metal1 0 -48.0
lab cms metal3 2.0 107.8
lab x1p metal3 -76.5 30
lab x1n metal3 76.5 30

# ---------------------------------------------------------------- write and check
# The GDS is written before Magic's DRC runs: in Magic 8.3.629 a `drc check` first makes
# `gds write` leave out the RPM layer (86/20), and every high-poly resistor then reads back as
# res_generic_po.
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "olf_ota_lna: %.2f x %.2f um" [magic::i2u [expr {$x2-$x1}]] [magic::i2u [expr {$y2-$y1}]]]
gds write $top
drc style drc(full)
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] { incr n [llength $boxes] }
puts "olf_ota_lna: Magic DRC (full rules), errors in the top cell: $n"
quit -noprompt
