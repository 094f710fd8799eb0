# olf_lna_fb: the LNA's feedback network (R1, R2 and Cf of both sides), drawn on the kit's device
# generators. Run by `make layout` in build/layout with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/olf_lna_fb.tcl
# Writes build/layout/olf_lna_fb.gds; the top cell is olf_lna_fb. The schematic is
# xschem/olf_lna_fb.sch (ports inp inn sum_p sum_n oa_p oa_n vss, then R2's taps r2p1..r2p4 r2n1..r2n4).
#
# Floor plan (x to the right, y up; um):
#   - one row of 20 res_high_po units, W=5.7 L=7.55 (off the kit's fixed widths, so that Magic
#     extracts the generic model: design review G4), at a pitch of 7 um, centred on y = 0:
#         D  P5 N5  P6 N6  P3 N3  P1 N1  R1P R1N  P2 N2  P4 N4  P7 N7  P8 N8  D
#     (Pk = R2Pk, Nk = R2Nk). Side p and side n alternate unit by unit, and every unit of side n is
#     its side-p twin moved one pitch to the right: R1's and R2's two sides have centroids one pitch
#     apart, in the same direction, so a linear gradient leaves the two sides' ratio R2/R1 equal.
#     R2's series units sit round R1 and its parallel quarter at the ends, so R1, R2 and the first
#     two series units (to tap r2p2) share a centroid on each side. Dummies at both ends, both
#     terminals on vss.
#   - each unit's two heads reach, by a metal1 stub, a metal2 track of their net in the channel above
#     or below the row; every track runs the whole row and past the ring at both ends, side p's nets
#     labelled at the left end and side n's at the right, so that the gain step's switches can reach
#     every tap and the summing nodes at either end (design review F5).
#   - a p+ tap ring on vss round the row and its channels: vss is the only net that taps the substrate.
#   - Cf as two rows of five MIM units (20 x 20 um) above the ring, side p below side n, each row's
#     top plates (capm, first in LVS) joined on metal4 to the summing node and its bottom plates on
#     metal3 to the OTA's output; side p's joins drop at the left end, side n's at the right.

set W 5.7           ;# unit width: off 5.73, the kit's fixed width whose model ngspice runs noiseless
set L 7.55          ;# unit length: 503.0 ohm at tt, 27 C (5.73 x 7.6 gave 503.2)
set PX 7.0          ;# unit pitch: 1.3 um between bodies (rpm spacing 0.84 kept)
set NU 20           ;# units in the row, dummies included
set XC [expr {($NU - 1) * $PX / 2.0}]   ;# the row's centre line

# ---- small local procs: a rectangle, a via stack, a label
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
# A square via of side s centred on (x, y), with the two metals round it.
proc via {type below above x y {s 0.5} {pad 0.8}} {
    set h [expr {$pad / 2.0}]
    rect $below [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $above [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set h [expr {$s / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc port_label {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}
# Draws a kit device at the origin (where the generators draw), then moves it to (x, y).
# The origin is kept clear: every device is placed before any wire is drawn.
proc place {draw params x y halfw halfh} {
    box values 0 0 0 0
    $draw $params
    box values [format %.3fum -$halfw] [format %.3fum -$halfh] [format %.3fum $halfw] [format %.3fum $halfh]
    select area
    move to [format %.3fum [expr {$x - $halfw}]] [format %.3fum [expr {$y - $halfh}]]
    select clear
}

cellname rename (UNNAMED) olf_lna_fb
load olf_lna_fb

# ---- the units: role, net at the top head, net at the bottom head (vss both for a dummy)
set row {
    RDL  vss   vss
    R2P5 oa_n  r2p4
    R2N5 oa_p  r2n4
    R2P6 oa_n  r2p4
    R2N6 oa_p  r2n4
    R2P3 r2p3  r2p2
    R2N3 r2n3  r2n2
    R2P1 r2p1  sum_p
    R2N1 r2n1  sum_n
    R1P  inp   sum_p
    R1N  inn   sum_n
    R2P2 r2p1  r2p2
    R2N2 r2n1  r2n2
    R2P4 r2p3  r2p4
    R2N4 r2n3  r2n4
    R2P7 oa_n  r2p4
    R2N7 oa_p  r2n4
    R2P8 oa_n  r2p4
    R2N8 oa_p  r2n4
    RDR  vss   vss
}
set OX 30.0   ;# the row starts 30 um right of the origin, which stays clear for the generators
set rparams [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] \
    [list w $W l $L m 1 nx 1 guard 0]]
set i 0
foreach {name top bottom} $row {
    place sky130::sky130_fd_pr__res_high_po_5p73_draw $rparams [expr {$OX + $i * $PX}] 0 2.9 5.9
    incr i
}

# ---- Cf: two rows of five MIM units, 20 x 20 um, pitch 23.2 um; p below n
set cparams [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 20 l 20 nx 1 ny 1}]
set CP 23.2
set CY(p) 28.7
set CY(n) 54.9   ;# 3.5 um between side p's metal4 strap and side n's metal3 one
foreach side {p n} {
    for {set k 0} {$k < 5} {incr k} {
        place sky130::sky130_fd_pr__cap_mim_m3_1_draw $cparams \
            [expr {$OX + $XC + ($k - 2) * $CP}] $CY($side) 11.0 10.3
    }
}

# The MIM generator leaves its own unit's outline as the cell's FIXED_BBOX (written to GDS as a
# boundary at the origin): drop it.
property FIXED_BBOX {}

# ---- channels: metal2 tracks, 0.5 um wide at a pitch of 1 um, from the row outwards
# (each input track has its own side's output beside it, each summing node its own side's tap)
set YT(r2p1) 7.2;  set YT(r2n1) 8.2;  set YT(r2p3) 9.2;  set YT(r2n3) 10.2
set YT(oa_n) 11.2; set YT(inp) 12.2;  set YT(inn) 13.2;  set YT(oa_p) 14.2
set YB(sum_p) -7.2; set YB(r2p2) -8.2; set YB(r2n2) -9.2; set YB(r2p4) -10.2
set YB(r2n4) -11.2; set YB(sum_n) -12.2
set XL [expr {$OX + $XC - 77.5}]   ;# the tracks' left end (side p's labels)
set XR [expr {$OX + $XC + 77.5}]   ;# the tracks' right end (side n's labels)
foreach net [concat [array names YT] [array names YB]] {
    if {[info exists YT($net)]} { set y $YT($net) } else { set y $YB($net) }
    rect metal2 $XL [expr {$y - 0.25}] $XR [expr {$y + 0.25}]
}

# ---- the tap ring (p+ tap, licon, li, mcon, metal1), 0.8 um wide, round the row and channels
set RX1 [expr {$OX - $W / 2.0 - 2.8}]
set RX2 [expr {$OX + ($NU - 1) * $PX + $W / 2.0 + 2.8}]
set RY1 -16.0
set RY2 16.0
foreach {x1 y1 x2 y2} [list $RX1 $RY1 $RX2 [expr {$RY1 + 0.8}] \
                            $RX1 [expr {$RY2 - 0.8}] $RX2 $RY2 \
                            $RX1 $RY1 [expr {$RX1 + 0.8}] $RY2 \
                            [expr {$RX2 - 0.8}] $RY1 $RX2 $RY2] {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    # contacts 0.4 um wide down the middle of each side; the upright sides' stop 1.2 um short of
    # the corners, clear of the others' cuts
    set hx [expr {($x2 - $x1) > 1.0 ? 0.6 : 0.2}]
    set hy [expr {($y2 - $y1) > 1.0 ? 1.2 : 0.2}]
    rect psc [expr {$x1 + $hx}] [expr {$y1 + $hy}] [expr {$x2 - $hx}] [expr {$y2 - $hy}]
    rect viali [expr {$x1 + $hx}] [expr {$y1 + $hy}] [expr {$x2 - $hx}] [expr {$y2 - $hy}]
}

# ---- stubs: metal1 from each head (pad top 5.795, bottom -5.795) to its track, or to the ring
set i 0
foreach {name top bottom} $row {
    set x [expr {$OX + $i * $PX}]
    foreach net [list $top $bottom] sign {1 -1} {
        if {$net eq "vss"} {
            set y [expr {$sign * ($RY2 - 0.4)}]
        } elseif {$sign > 0} {
            set y $YT($net)
        } else {
            set y $YB($net)
        }
        set y0 [expr {$sign * 5.0}]
        set y1 [expr {$y + $sign * 0.4}]
        rect metal1 [expr {$x - 0.5}] [expr {min($y0, $y1)}] [expr {$x + 0.5}] [expr {max($y0, $y1)}]
        if {$net ne "vss"} { via via1 metal1 metal2 $x $y }
    }
    incr i
}

# ---- Cf's joins. Each row: a metal3 strap under the bottom plates (joined at their lower edge),
# and a metal4 strap above, reached from each top plate's metal4 by a stub.
# Side p's straps run left to two metal3 risers beside the ring, side n's run right.
set XO(p) [expr {$OX + $XC - 74.0}];  set XS(p) [expr {$OX + $XC - 76.0}]
set XO(n) [expr {$OX + $XC + 74.0}];  set XS(n) [expr {$OX + $XC + 76.0}]
set OA(p) oa_n; set OA(n) oa_p; set SUM(p) sum_p; set SUM(n) sum_n
set x1 [expr {$OX + $XC - 2 * $CP - 10.93}]
set x2 [expr {$OX + $XC + 2 * $CP + 10.93}]
foreach side {p n} {
    set cy $CY($side)
    # bottom plates: metal3 strap, to the OTA output's riser
    set ya [expr {$cy - 11.7}]
    set yb [expr {$cy - 10.1}]
    if {$side eq "p"} {
        rect metal3 [expr {$XO(p) - 0.4}] $ya $x2 $yb
    } else {
        rect metal3 $x1 $ya [expr {$XO(n) + 0.4}] $yb
    }
    # top plates: metal4 stubs and strap, to the summing node's riser
    for {set k 0} {$k < 5} {incr k} {
        set xm [expr {$OX + $XC + ($k - 2) * $CP - 0.73}]
        rect metal4 [expr {$xm - 1.0}] [expr {$cy + 9.0}] [expr {$xm + 1.0}] [expr {$cy + 12.0}]
    }
    set ya [expr {$cy + 11.0}]
    set yb [expr {$cy + 12.0}]
    set xa [expr {$OX + $XC - 2 * $CP - 1.73}]
    set xb [expr {$OX + $XC + 2 * $CP + 0.27}]
    if {$side eq "p"} {
        rect metal4 [expr {$XS(p) - 0.4}] $ya $xb $yb
    } else {
        rect metal4 $xa $ya [expr {$XS(n) + 0.4}] $yb
    }
    # risers: the OTA output from its top-channel track, the summing node from its bottom-channel one
    set yo $YT($OA($side))
    rect metal3 [expr {$XO($side) - 0.4}] [expr {$yo - 0.4}] [expr {$XO($side) + 0.4}] [expr {$cy - 10.9}]
    via via2 metal2 metal3 $XO($side) $yo
    set ys $YB($SUM($side))
    rect metal3 [expr {$XS($side) - 0.4}] [expr {$ys - 0.4}] [expr {$XS($side) + 0.4}] [expr {$cy + 11.9}]
    via via2 metal2 metal3 $XS($side) $ys
    via via3 metal3 metal4 $XS($side) [expr {$cy + 11.5}] 0.6 0.8
}

# ---- ports, labelled on metal in the top cell, in the schematic's order: side p's at the tracks'
# left end, side n's at the right, vss on the ring
set n 0
foreach net {inp inn sum_p sum_n oa_p oa_n vss r2p1 r2p2 r2p3 r2p4 r2n1 r2n2 r2n3 r2n4} {
    incr n
    if {$net eq "vss"} {
        port_label vss metal1 $RX1 [expr {$RY2 - 0.8}] [expr {$RX1 + 0.8}] $RY2
    } else {
        if {[info exists YT($net)]} { set y $YT($net) } else { set y $YB($net) }
        if {$net in {inp sum_p oa_n r2p1 r2p2 r2p3 r2p4}} { set x $XL } else { set x [expr {$XR - 1.0}] }
        port_label $net metal2 $x [expr {$y - 0.25}] [expr {$x + 1.0}] [expr {$y + 0.25}]
    }
    port make $n
}

# the cell's lower left corner to the origin
select top cell
select area
move to 0 0
select clear
select top cell
puts "olf_lna_fb: [box values] internal units (0.005 um)"
gds write olf_lna_fb
quit -noprompt
