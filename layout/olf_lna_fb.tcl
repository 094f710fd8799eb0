# olf_lna_fb: the LNA's feedback network (R1, R2 and Cf of both sides), drawn on the kit's device
# generators. Run by `make layout` in build/layout with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/olf_lna_fb.tcl
# Writes build/layout/olf_lna_fb.gds; the top cell is olf_lna_fb. The schematic is
# xschem/olf_lna_fb.sch (ports inp inn sum_p sum_n oa_p oa_n vss, then R2's taps r2p1..r2p4 r2n1..r2n4).
#
# The cell is point-symmetric: side n is side p turned by 180 degrees about the row's centre, so
# every wire of side n is its side-p twin mirrored (the same length, width, vias and neighbours),
# and the two sides' wiring resistance and coupling are equal (design review H5: the shifted side
# n of the first drawing put 0.66 % between the sides through its 0.5 um tracks).
#   - one row of NU res_high_po units, W = 5.7 L = 7.55 (off the kit's fixed widths, so that Magic
#     extracts the generic model: design review G4), at a pitch of PX, centred on the origin:
#         D  P5 N8  P6 N7  P3 N4  P1 N2  R1P R1N  P2 N1  P4 N3  P7 N6  P8 N5  D
#     (Pk = R2Pk, Nk = R2Nk). Unit i of side p has its twin at NU-1-i, turned (its heads swapped).
#     Sides alternate unit by unit, so the two sides' centroids lie one pitch apart and R1, R2 and
#     each pair of R2's series units share one centroid a side. Dummies at both ends, both
#     terminals on vss.
#   - each head reaches, by a metal1 stub, a metal2 track of its net in the channel above or below
#     the row: the top channel holds side p's top nets and the twins of its bottom nets, the bottom
#     channel the rest, each track as far from the row as its twin. Tracks TW wide run the whole row
#     and out to the cell's left and right edges, so that the gain step's switches can reach every
#     tap and summing node at either end (design review F5); side p's pins are their left ends,
#     side n's their right ends.
#   - a p+ tap ring on vss round the row and its channels, its metal1 continuous round the corners
#     (vss is the only net that taps the substrate); vss leaves it on metal1 to both edges.
#   - Cf as CF_N MIM units a side in rows of CF_COLS: side p's rows above the ring, side n's
#     (turned) below it; each row's top plates (capm, first in LVS) joined on metal4 to its summing
#     node and its bottom plates on metal3 to the OTA's output, by risers outside the ring at its
#     side's end. A single row of 10 units reached past the risers and shorted them to the plates.

# ---- sizes and counts (the units' W and L, the row, Cf's count: change here, nothing else)
set W 5.7           ;# unit width: off 5.73, the kit's fixed width whose model ngspice runs noiseless
set L 7.55          ;# unit length: 503.0 ohm at tt, 27 C
set PX 7.0          ;# unit pitch: 1.3 um between bodies (rpm spacing 0.84 kept)
set CF_N 10         ;# Cf: MIM units a side (20 x 20 um each, 0.81 pF; 10 units 8.1 pF, design notes, section 20)
set CF_COLS 5       ;#   in rows of CF_COLS units: a wider row would reach the risers outside the ring
set CF_W 20.0       ;# Cf's unit, um a side
set CP [expr {$CF_W + 3.2}]   ;# Cf's unit pitch
set TW 2.0          ;# track width (design review H5: at least 2 um)
set TP 2.6          ;# track pitch
# side p's units by position in the row (0 and NU-1 are the dummies); side n's twin of the unit at
# position i stands at NU-1-i. Each entry: position, name, net at the top head, net at the bottom.
set side_p {
    1  R2P5 oa_n  r2p4
    3  R2P6 oa_n  r2p4
    5  R2P3 r2p3  r2p2
    7  R2P1 r2p1  sum_p
    9  R1P  inp   sum_p
    11 R2P2 r2p1  r2p2
    13 R2P4 r2p3  r2p4
    15 R2P7 oa_n  r2p4
    17 R2P8 oa_n  r2p4
}
set NU 20
# each side-p net and its side-n twin
array set twin {inp inn sum_p sum_n oa_n oa_p r2p1 r2n1 r2p2 r2n2 r2p3 r2n3 r2p4 r2n4}
# the top channel's tracks from the row outwards (the bottom channel holds their twins in the same
# order): side p's top nets and the twins of its bottom nets
set top_tracks {inp sum_n oa_n r2n2 r2p1 r2n4 r2p3}

# ---- small local procs: a rectangle, a via, a label
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
# a via area (Magic cuts it into the kit's array of cuts) with both metals round it
proc via {type below above x1 y1 x2 y2 {pad 0.1}} {
    rect $below [expr {$x1 - $pad}] [expr {$y1 - $pad}] [expr {$x2 + $pad}] [expr {$y2 + $pad}]
    rect $above [expr {$x1 - $pad}] [expr {$y1 - $pad}] [expr {$x2 + $pad}] [expr {$y2 + $pad}]
    rect $type $x1 $y1 $x2 $y2
}
proc port_label {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}
# Draws a kit device at the origin (where the generators draw), then moves it to (x, y), turned
# by 180 degrees when turn is 1. Every device is placed before any wire is drawn, far from the
# origin, which so stays clear for the next one.
proc place {draw params x y halfw halfh {turn 0}} {
    box values 0 0 0 0
    $draw $params
    box values [format %.3fum -$halfw] [format %.3fum -$halfh] [format %.3fum $halfw] [format %.3fum $halfh]
    select area
    if {$turn} {
        # about the selection's centre
        sideways
        upsidedown
    }
    move to [format %.3fum [expr {$x - $halfw}]] [format %.3fum [expr {$y - $halfh}]]
    select clear
}

cellname rename (UNNAMED) olf_lna_fb
load olf_lna_fb

# ---- the row: every position's unit and nets (top head, bottom head)
for {set i 0} {$i < $NU} {incr i} { set unit($i) {RD vss vss} }
foreach {i name top bottom} $side_p {
    set unit($i) [list $name $top $bottom]
    set j [expr {$NU - 1 - $i}]
    if {[info exists taken($j)]} { error "olf_lna_fb: position $j taken twice" }
    set unit($j) [list [string map {P N} $name] $twin($bottom) $twin($top)]
    set taken($i) 1
    set taken($j) 1
}
# the centre of the row: (X0, 0), far from the origin while the devices are placed
set X0 300.0
proc ux {i} { expr {$::X0 + ($i - ($::NU - 1) / 2.0) * $::PX} }
set rparams [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] \
    [list w $W l $L m 1 nx 1 guard 0]]
for {set i 0} {$i < $NU} {incr i} {
    place sky130::sky130_fd_pr__res_high_po_5p73_draw $rparams [ux $i] 0 2.9 5.9
}

# ---- the tracks: the top channel's k-th track at YT0 + k*TP above the row, its twin as far below
set YT0 7.3
# (the twin map both ways)
foreach {p n} [array get twin] { set pair($p) $n; set pair($n) $p }
set k 0
foreach net $top_tracks {
    set YT($net) [expr {$YT0 + $k * $TP}]
    set YT($pair($net)) [expr {-($YT0 + $k * $TP)}]
    incr k
}
set YCH [expr {$YT0 + ([llength $top_tracks] - 1) * $TP + $TW / 2.0}]   ;# the channel's outer edge

# ---- the tap ring (p+ tap, licon, li, mcon, metal1), 0.8 um wide, round the row and channels
set RX [expr {($NU - 1) * $PX / 2.0 + $W / 2.0 + 2.8}]   ;# half-width to the ring's outer edge
set RY [expr {$YCH + 1.6}]                              ;# half-height to the ring's outer edge
set XL [expr {$X0 - $RX - 5.5}]   ;# the cell's left edge: the tracks' left ends (side p's pins)
set XR [expr {$X0 + $RX + 5.5}]   ;# the right edge (side n's pins)

# ---- Cf: a row of CF_N MIM units a side, side p's above the ring, side n's below it, turned
set cparams [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $CF_W l $CF_W nx 1 ny 1]]
if {$CF_N % $CF_COLS} { error "CF_N ($CF_N) is not a whole number of rows of CF_COLS ($CF_COLS)" }
set CF_ROWS [expr {$CF_N / $CF_COLS}]
set CY [expr {$RY + 12.7}]   ;# the first row's centre; each next row RP further out
set RP 25.0                  ;# row pitch: a row's metal4 strap (to +12) clears the next row's metal3 one (from -11.7)
proc cfx {k} { expr {$::X0 + ($k - ($::CF_COLS - 1) / 2.0) * $::CP} }
proc cfy {r} { expr {$::CY + $r * $::RP} }
for {set r 0} {$r < $CF_ROWS} {incr r} {
    for {set k 0} {$k < $CF_COLS} {incr k} {
        # the generator's unit is 22 x 20.6 um round (-0.73, 0): the turn keeps the twin's image
        place sky130::sky130_fd_pr__cap_mim_m3_1_draw $cparams [cfx $k] [cfy $r] 11.0 10.3
        place sky130::sky130_fd_pr__cap_mim_m3_1_draw $cparams [expr {2 * $X0 - [cfx $k]}] [expr {-[cfy $r]}] 11.0 10.3 1
    }
}
# The MIM generator leaves its own unit's outline as the cell's FIXED_BBOX (written to GDS as a
# boundary at the origin): drop it.
property FIXED_BBOX {}

# ---- the ring, drawn after the devices (the origin must stay clear until they are placed)
set rx1 [expr {$X0 - $RX}]; set rx2 [expr {$X0 + $RX}]
foreach {x1 y1 x2 y2} [list $rx1 [expr {-$RY}] $rx2 [expr {-$RY + 0.8}] \
                            $rx1 [expr {$RY - 0.8}] $rx2 $RY \
                            $rx1 [expr {-$RY}] [expr {$rx1 + 0.8}] $RY \
                            [expr {$rx2 - 0.8}] [expr {-$RY}] $rx2 $RY] {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    # contacts 0.4 um wide down the middle of each side; the upright sides' stop 1.2 um short of
    # the corners, clear of the others' cuts (li and metal1 run on round the corners)
    set hx [expr {($x2 - $x1) > 1.0 ? 0.6 : 0.2}]
    set hy [expr {($y2 - $y1) > 1.0 ? 1.2 : 0.2}]
    rect psc [expr {$x1 + $hx}] [expr {$y1 + $hy}] [expr {$x2 - $hx}] [expr {$y2 - $hy}]
    rect viali [expr {$x1 + $hx}] [expr {$y1 + $hy}] [expr {$x2 - $hx}] [expr {$y2 - $hy}]
}
# vss out to both edges on metal1, on the row's centre line
rect metal1 $XL -1.0 [expr {$rx1 + 0.4}] 1.0
rect metal1 [expr {$rx2 - 0.4}] -1.0 $XR 1.0

# ---- tracks: metal2, TW wide, from edge to edge
foreach net [array names YT] {
    rect metal2 $XL [expr {$YT($net) - $TW / 2.0}] $XR [expr {$YT($net) + $TW / 2.0}]
}

# ---- stubs: metal1, 4 um wide, from each head (pads 3.75 to 5.795 from the unit's centre) to its
# track, joined there by a via1 array of the track's width; a dummy's to the ring
for {set i 0} {$i < $NU} {incr i} {
    set x [ux $i]
    lassign $unit($i) name top bottom
    foreach net [list $top $bottom] sign {1 -1} {
        if {$net eq "vss"} {
            set yend [expr {$sign * ($RY - 0.4)}]
        } else {
            set yend [expr {$YT($net) + $sign * ($TW / 2.0 - 0.1)}]
        }
        set y0 [expr {$sign * 4.0}]
        rect metal1 [expr {$x - 2.0}] [expr {min($y0, $yend)}] [expr {$x + 2.0}] [expr {max($y0, $yend)}]
        if {$net ne "vss"} {
            via via1 metal1 metal2 [expr {$x - 1.8}] [expr {$YT($net) - $TW / 2.0 + 0.2}] \
                [expr {$x + 1.8}] [expr {$YT($net) + $TW / 2.0 - 0.2}]
        }
    }
}

# ---- Cf's joins. Side p's row (above): a metal3 strap under the bottom plates (joined at their
# lower edge) to the OTA output's riser, and a metal4 strap above, reached from each top plate's
# metal4 by a stub, to the summing node's riser; both risers outside the ring at the left end.
# Side n's is the same turned (below, risers at the right end).
# pt: a point of side p's drawing, turned for side n
proc pt {side x y} {
    if {$side eq "p"} { return [list $x $y] }
    return [list [expr {2 * $::X0 - $x}] [expr {-$y}]]
}
proc rect_s {side layer x1 y1 x2 y2} {
    lassign [pt $side $x1 $y1] a b
    lassign [pt $side $x2 $y2] c d
    rect $layer [expr {min($a,$c)}] [expr {min($b,$d)}] [expr {max($a,$c)}] [expr {max($b,$d)}]
}
proc via_s {side type below above x1 y1 x2 y2} {
    lassign [pt $side $x1 $y1] a b
    lassign [pt $side $x2 $y2] c d
    via $type $below $above [expr {min($a,$c)}] [expr {min($b,$d)}] [expr {max($a,$c)}] [expr {max($b,$d)}]
}
set XO [expr {$X0 - $RX - 1.8}]   ;# side p's output riser (metal3)
set XS [expr {$X0 - $RX - 3.8}]   ;# side p's summing-node riser (metal3)
set x1 [expr {[cfx 0] - 10.93}]
set x2 [expr {[cfx [expr {$CF_COLS - 1}]] + 10.93}]
foreach side {p n} {
    set oa [expr {$side eq "p" ? "oa_n" : "oa_p"}]
    set sum [expr {$side eq "p" ? "sum_p" : "sum_n"}]
    # (side p's coordinates throughout; rect_s turns them for side n)
    set yo [expr {$side eq "p" ? $YT($oa) : -$YT($oa)}]
    set ys [expr {$side eq "p" ? $YT($sum) : -$YT($sum)}]
    set ylast [cfy [expr {$CF_ROWS - 1}]]
    for {set r 0} {$r < $CF_ROWS} {incr r} {
        set y [cfy $r]
        # bottom plates: a metal3 strap a row, to the OTA output's riser
        rect_s $side metal3 [expr {$XO - 0.4}] [expr {$y - 11.7}] $x2 [expr {$y - 10.1}]
        # top plates: metal4 stubs and a strap a row, to the summing node's riser
        for {set k 0} {$k < $CF_COLS} {incr k} {
            set xm [expr {[cfx $k] - 0.73}]
            rect_s $side metal4 [expr {$xm - 1.0}] [expr {$y + 9.0}] [expr {$xm + 1.0}] [expr {$y + 12.0}]
        }
        rect_s $side metal4 [expr {$XS - 0.4}] [expr {$y + 11.0}] [expr {[cfx [expr {$CF_COLS - 1}]] + 0.27}] [expr {$y + 12.0}]
        via_s $side via3 metal3 metal4 [expr {$XS - 0.3}] [expr {$y + 11.2}] [expr {$XS + 0.3}] [expr {$y + 11.8}]
    }
    # risers (metal3, outside the rows): the output from its track to the last row's bottom strap,
    # the summing node from its track (in the other channel) to the last row's top strap
    rect_s $side metal3 [expr {$XO - 0.4}] [expr {$yo - 0.8}] [expr {$XO + 0.4}] [expr {$ylast - 10.9}]
    via_s $side via2 metal2 metal3 [expr {$XO - 0.3}] [expr {$yo - 0.8}] [expr {$XO + 0.3}] [expr {$yo + 0.8}]
    rect_s $side metal3 [expr {$XS - 0.4}] [expr {$ys - 0.8}] [expr {$XS + 0.4}] [expr {$ylast + 11.9}]
    via_s $side via2 metal2 metal3 [expr {$XS - 0.3}] [expr {$ys - 0.8}] [expr {$XS + 0.3}] [expr {$ys + 0.8}]
}

# ---- ports, labelled on metal at the cell's edges, in the schematic's order: side p's at the
# tracks' left ends, side n's at their right ends, vss on both metal1 ends
set n 0
foreach net {inp inn sum_p sum_n oa_p oa_n vss r2p1 r2p2 r2p3 r2p4 r2n1 r2n2 r2n3 r2n4} {
    incr n
    if {$net eq "vss"} {
        port_label vss metal1 $XL -1.0 [expr {$XL + 2.0}] 1.0
    } else {
        set y $YT($net)
        if {$net in {inp sum_p oa_n r2p1 r2p2 r2p3 r2p4}} { set x $XL } else { set x [expr {$XR - $TW}] }
        port_label $net metal2 $x [expr {$y - $TW / 2.0}] [expr {$x + $TW}] [expr {$y + $TW / 2.0}]
    }
    port make $n
}

# the cell's lower left corner to the origin
select top cell
select area
move to 0 0
select clear
select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "olf_lna_fb: %.2f x %.2f um" [magic::i2u [expr {$bx2 - $bx1}]] [magic::i2u [expr {$by2 - $by1}]]]
gds write olf_lna_fb
quit -noprompt
