# olf_ota_flt: the filters' two-stage Miller OTA, drawn on the kit's device generators.
# `make layout` runs this in build/layout (magic -dnull -noconsole, the kit's magicrc) and gets
# olf_ota_flt.gds there. Each device is one cell from sky130::*_draw; the top cell places them and
# draws the wires. Units are um; the input pair's quad is centred on (0, 0) and the cell is
# mirror-symmetric about x = 0 (side p left, side n right) but for the bias and CM nets.
#
# Floorplan, bottom to top (every place follows from the counts below):
#   NMOS rows     two rows of the class-A sinks, M6p and M6n crossed (M6n M6p under M6p M6n); a
#                 dummy at each row end; under each row a vss rail, the lowest one the cell's
#                 bottom edge (the vss pin)
#   quad ring     the tail row (MSp MT MNB0 MT MSn, dummies at the ends) on the ring's bottom rail,
#                 and the input quad M1p (A) and M1n (B), 16 units as ABBA over BAAB in four
#                 sub-rows, dummies at the sub-rows' ends; the Miller MIMs CCp and CCn over both
#   PMOS rows     one n-well, an n+ ring (vdd) and a rail under each row: D M5p [M3p/M3n] M5n D,
#                 D MC3 [M3p/M3n] MC4 D, D MPB0 [M3p/M3n] MPB1 D; the loads interleaved in each
#   CMFB band     the CM sense resistors and RDC in a row in a p+ ring, dummies at its ends; beside
#                 it MC1 MTC1 D (left) and MC2 MTC2 D (right), above them CCMp and CCMn, outside
#                 RZp and RZn in their rings
# A vss frame (p+ tap under 2 um of metal1) runs up both sides from the bottom rail to the band;
# every rail and ring joins it in metal, so that vss is one piece of metal (and vdd another).
# Outside the frame, metal3 lanes: inp, d1p, ibias, outp on the left; inn, d1n, vbn, outn on the
# right. Pins: inp, inn, outp, outn, ibias the lanes' top ends, vocm a metal4 line to the top
# edge, vdd the top rail's ends at the left and right edges, vss the bottom rail.
# Every strap and via group that carries a supply or an output current is sized for it with the
# kit's figures at 90 C (via1 0.29 mA, via2 0.48 mA a cut; metal1 and metal2 about 1 mA/um): the
# script prints each one (`strap` and `vias` lines in its log) for the current table.
# The cell is 153.0 x 166.6 um (25490 um2, signoff's area figure): its width set by the tail row,
# its height by the Miller arrays; 741 MOS fingers (44 dummies), 13 resistor units, 14 MIMs.

set top olf_ota_flt
# `load` would read a cell left on disk by an earlier run: start from none
foreach f [glob -nocomplain ${top}.mag ${top}_*.mag] { file delete $f }

# ---------------------------------------------------------------- counts and sizes
# (the schematic's devices, as drawn; change them here, the floorplan follows)
set PAIR_NF 12      ;# input pair: fingers in each of the quad's 16 units, 8 units a side (96)
set PAIR_FW 10      ;#   finger width (L = 2): W = 8 x PAIR_NF x PAIR_FW a side (960)
set CC_NX 2         ;# Miller capacitors CCp, CCn: MIM arrays of CC_NX x CC_NY units a side
set CC_NY 3
set CC_W 29         ;#   unit W x L, um (8.8 pF a side as 2 x 3)
set CC_L 25
set RZ_W 5          ;# nulling resistors RZp, RZn: one res_high_po unit each (458 ohm at tt)
set RZ_L 5.78
set RCM_L 22.0      ;# CM sense RCMp, RCMn: four units each of W 0.75 (40.1 k a side)
set RDC_L 17.73     ;# CM pair degeneration RDC: one unit of W 1.5 (4.1 k)
set M5_NF 20        ;# second stage M5p, M5n: fingers of 10 um at L = 0.3 (W 200)
set SINK_NF 46      ;# sinks M6p, M6n: two units of SINK_NF fingers each (W 5, L 1)
set TAIL_NF 40      ;# tail MT: two halves of TAIL_NF fingers (W 5, L 1); MNB0 5
set LOAD_NF {48 32 16}  ;# loads M3p, M3n (W 3, L 1.5): fingers in each PMOS row, both interleaved

# ---------------------------------------------------------------- shared procs
# boxes, vias, taps, rings, labels, device cells, fingers and gate bars (layout/draw.tcl)
source [file join [file dirname [file normalize [info script]]] draw.tcl]

load $top

# ---------------------------------------------------------------- devices
set pp 1.29          ;# finger pitch at L = 1
set pq 2.29          ;#   at L = 2
set pl 1.79          ;#   at L = 1.5
set p5 0.59          ;#   at L = 0.3
set ps 4.29          ;#   at L = 4
# input pair: top-gated units face a gate channel above, bottom-gated ones one below
dev pairt sky130_fd_pr__nfet_01v8 [list w $PAIR_FW l 2 nf $PAIR_NF guard 0 topc 1 botc 0] ndiff
dev pairb sky130_fd_pr__nfet_01v8 [list w $PAIR_FW l 2 nf $PAIR_NF guard 0 topc 0 botc 1] ndiff
dev dumt  sky130_fd_pr__nfet_01v8 [list w $PAIR_FW l 2 nf 2 guard 0 topc 1 botc 0] ndiff
dev dumb  sky130_fd_pr__nfet_01v8 [list w $PAIR_FW l 2 nf 2 guard 0 topc 0 botc 1] ndiff
# NMOS mirror devices: every finger W = 5, L = 1, as MNB0's, so the ratios are finger counts;
# n2 is every NMOS row's dummy; MTC1, MTC2 half-units (W = 2.5) and their dummy; MC1, MC2 W = 10
dev n2  sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 2 guard 0 topc 1 botc 0} ndiff
dev nb0 sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 5 guard 0 topc 1 botc 0} ndiff
dev nt  sky130_fd_pr__nfet_01v8 [list w 5 l 1 nf $TAIL_NF guard 0 topc 1 botc 0] ndiff
dev ns  sky130_fd_pr__nfet_01v8 [list w 5 l 1 nf $SINK_NF guard 0 topc 1 botc 0] ndiff
dev mst sky130_fd_pr__nfet_01v8 {w 10 l 4 nf 1 guard 0 topc 1 botc 0} ndiff
dev mtc sky130_fd_pr__nfet_01v8 {w 2.5 l 1 nf 21 guard 0 topc 1 botc 0} ndiff
dev dmt sky130_fd_pr__nfet_01v8 {w 2.5 l 1 nf 2 guard 0 topc 1 botc 0} ndiff
dev mcp sky130_fd_pr__nfet_01v8 {w 10 l 1 nf 4 guard 0 topc 1 botc 0} ndiff
# PMOS: each row's M3p/M3n block one diffusion whose drains alternate in pairs (A B B A ...:
# common centroid along the row); MC3, MC4 and MPB0, MPB1 W = 3 fingers; M5 at L = 0.3 (its gate
# contacts alternate top and bottom); the rows' end dummies two fingers of the row's end device
foreach nf $LOAD_NF {
    dev m3_$nf sky130_fd_pr__pfet_01v8 [list w 3 l 1.5 nf $nf guard 0 topc 0 botc 1] pdiff
}
dev mc  sky130_fd_pr__pfet_01v8 {w 3 l 1.5 nf 12 guard 0 topc 0 botc 1} pdiff
dev pb0 sky130_fd_pr__pfet_01v8 {w 3 l 2 nf 8 guard 0 topc 0 botc 1} pdiff
dev pb1 sky130_fd_pr__pfet_01v8 {w 3 l 2 nf 16 guard 0 topc 0 botc 1} pdiff
dev m5  sky130_fd_pr__pfet_01v8 [list w 10 l 0.3 nf $M5_NF guard 0] pdiff
dev pd  sky130_fd_pr__pfet_01v8 {w 10 l 0.3 nf 2 guard 0} pdiff
dev pdl sky130_fd_pr__pfet_01v8 {w 3 l 1.5 nf 2 guard 0 topc 0 botc 1} pdiff
dev pdb sky130_fd_pr__pfet_01v8 {w 3 l 2 nf 2 guard 0 topc 0 botc 1} pdiff
dev cc  sky130_fd_pr__cap_mim_m3_1 [list w $CC_W l $CC_L nx $CC_NX ny $CC_NY] mimcap
dev ccm sky130_fd_pr__cap_mim_m3_1 {w 16 l 16 nx 1 ny 1} mimcap
dev rcm sky130_fd_pr__res_high_po_0p69 [list w 0.75 l $RCM_L guard 0] ppolyres
dev rdc sky130_fd_pr__res_high_po_1p41 [list w 1.5 l $RDC_L guard 0] ppolyres
dev rz  sky130_fd_pr__res_high_po_5p73 [list w $RZ_W l $RZ_L guard 0] ppolyres

# the floorplan takes each MOS diffusion as nf fingers at the pitch set above: hold the generator to it
foreach {name nf p} [list pairt $PAIR_NF $pq nt $TAIL_NF $pp mst 1 $ps mc 12 $pl pb0 8 $pq pb1 16 $pq \
                         m5 $M5_NF $p5 pd 2 $p5 mtc 21 $pp] {
    if {abs($wid($name) - [dw $nf $p]) > 0.005} {
        error [format "olf_ota_flt: %s's diffusion is %.3f um wide, the floorplan takes %.3f" $name $wid($name) [dw $nf $p]]
    }
}
foreach nf $LOAD_NF {
    if {$nf % 4} { error "olf_ota_flt: each LOAD_NF must be a multiple of 4 (drains alternate in pairs)" }
}
if {[tcl::mathop::+ {*}$LOAD_NF] != 96} { error "olf_ota_flt: LOAD_NF must sum to 96 (48 fingers a side)" }

# ---------------------------------------------------------------- the floorplan's numbers
# the quad: unit width, column pitch, columns; half the finger width
set wu [dw $PAIR_NF $pq]
set cp [expr {$wu + 1.0}]
set qx [list [expr {-1.5*$cp}] [expr {-0.5*$cp}] [expr {0.5*$cp}] [expr {1.5*$cp}]]
set hw [expr {$PAIR_FW/2.0}]
set xdq [expr {1.5*$cp + $wu/2.0 + 1.0 + [dw 2 $pq]/2.0}]   ;# the quad's dummies
set qend [expr {1.5*$cp + $wu/2.0 + 0.02}]                  ;# the quad's last strip, either side
# sub-rows: 1b's centre, the upper tail rail, 1a's centre and the top of the diffusion
set yc1b [expr {2.2 + $hw}]
set yrail [expr {2.2 + 2*$hw + 1.0}]
set yc1a [expr {$yrail + 1.0 + $hw}]
set ytd [expr {$yrail + 1.0 + 2*$hw}]
# the Miller arrays, centred on the quad, at x = -+xa: their metal3 plates about the MIMs' centre
# (ca..cc2, cb..cd), their columns' pitch, the array's half-height
lassign $box(cc,m3) ca cb cc2 cd
set coff [expr {($ca + $cc2)/2.0}]
set xa [expr {0.97 - $ca}]
set dxc [expr {($cc2 - $ca + 1.2)/$CC_NX}]
set hA [expr {($cd - $cb)/2.0}]
# the top edge of the arrays' metal4 (their top plates), from the MIMs' centre: the plates' stubs
# start 0.4 um under it (at 2 x 3 it stands 0.6 um over the metal3, at one row 0.06 um under it)
load ${top}_cc
set m4t [expr {[lindex [bbox_of m4] 3] - [lindex $ref(cc) 1]}]
load $top
# the quad's ring: its top bar above the quad and the arrays; its bottom bar the tail row's rail,
# the tail row under the quad's lowest gate channel and under the arrays
set HQ [expr {max($ytd + 4.1, $hA + 1.5)}]
set yc2 [expr {min(-$ytd - 11.4, -$hA - 1.5 + 3.95)}]
# NMOS rows: sinks (two units and a dummy at each end); tail (MSp MT MNB0 MT MSn, dummies)
set wS [dw $SINK_NF $pp]
set xs [expr {0.5 + $wS/2.0}]
set xds [expr {0.5 + $wS + 1.0 + 1.435}]
set wT [dw $TAIL_NF $pp]
set hb0 [expr {[dw 5 $pp]/2.0}]
set xmt [expr {$hb0 + 1.0 + $wT/2.0}]
set xms [expr {$hb0 + 1.0 + $wT + 1.0 + [dw 1 $ps]/2.0}]
set xdt [expr {$xms + [dw 1 $ps]/2.0 + 1.0 + 1.435}]
set xjt [expr {$hb0 + 1.0 + $wT + 0.5}]             ;# MS's gate jumper, in the gap to MT
set RP 8.6                                        ;# row pitch
set yc1 [expr {$yc2 - $RP}]                       ;# sinks, M6p_a M6n_a
set yc0 [expr {$yc1 - $RP}]                       ;# sinks, M6n_b M6p_b
set ybot [expr {$yc0 - 5.85}]                     ;# the bottom rail's lower edge: the cell's
# PMOS rows: P1 (M5, the first load block), P2 (MC3, MC4), P3 (MPB0, MPB1); diffusions' lower
# edges yp, y2, y3; rails between them at yr1, yr2; the top rail's lower edge ytr
lassign $LOAD_NF nl1 nl2 nl3
set h1 [expr {[dw $nl1 $pl]/2.0}]
set h2 [expr {[dw $nl2 $pl]/2.0}]
set h3 [expr {[dw $nl3 $pl]/2.0}]
set w5 [dw $M5_NF $p5]
set xm5 [expr {$h1 + 1.5 + $w5/2.0}]
set wpd [dw 2 $p5]
set xpd [expr {$xm5 + $w5/2.0 + 1.0 + $wpd/2.0}]
set wmc [dw 12 $pl]
set xmc [expr {$h2 + 1.5 + $wmc/2.0}]
set xd2 [expr {$h2 + 1.5 + $wmc + 1.0 + [dw 2 $pl]/2.0}]
set wb0 [dw 8 $pq]
set wb1 [dw 16 $pq]
set xb0 [expr {-($h3 + 1.5 + $wb0/2.0)}]
set xb1 [expr {$h3 + 1.5 + $wb1/2.0}]
set xd3l [expr {-($h3 + 1.5 + $wb0 + 1.0 + [dw 2 $pq]/2.0)}]
set xd3r [expr {$h3 + 1.5 + $wb1 + 1.0 + [dw 2 $pq]/2.0}]
set XP [expr {max($xpd + $wpd/2.0, $xd2 + [dw 2 $pl]/2.0, $xd3r + [dw 2 $pq]/2.0) + 3.0}]
set yp [expr {$HQ + 4.4}]
set yr1 [expr {$yp + 12.0}]
set y2 [expr {$yr1 + 1.8}]
set yr2 [expr {$y2 + 4.5}]
set y3 [expr {$yr2 + 1.8}]
set ytr [expr {$y3 + 4.0}]
# metal2 bands over a 3 um row (lower edges, above its diffusion's): A d1p, B d1n, C ibias / vbn;
# over M5: its drains (D) and sources (S)
set bA 0.15; set bB 1.2; set bC 2.25; set bh 0.6
set yD [expr {$yp + 4.4}];  set yS [expr {$yp + 6.4}]
# CMFB band: its tap bar's lower edge yb; the resistor row (units at -+xr k, dummies, ring's inner
# edge xri); MC1/MC2, MTC1/MTC2, their dummies; CCM; RZ
set yb [expr {$ytr + 6.6}]
set xrcm {2.5 4.6 6.7 8.8}
set xrd 10.9
set xri [expr {$xrd + 0.375 + 0.55}]
set xland [expr {$xri + 0.6 + 2.625}]
set xmc1 [expr {$xland + 3.45}]
set xmtc [expr {$xmc1 + 2.725 + 1.0 + [dw 21 $pp]/2.0}]
set xbd [expr {$xmtc + [dw 21 $pp]/2.0 + 1.0 + 1.435}]
set xccm 29.2
set hr [expr {$RZ_W/2.0 + 1.6}]
set xrz [expr {$xbd + 1.435 + 1.0 + $hr}]
set hz [expr {$RZ_L/2.0 + 2.02}]                  ;# RZ's metal1 half-height
set yh [expr {$RZ_L/2.0 + 1.04}]                  ;# RZ's head vias from its centre
set yz [expr {$yb + 2.7 + $hz}]
set yrc [expr {$yb + 14.25}]                      ;# the resistor row's centre
lassign $box(rcm,m1) - - - hm
set yo [expr {$hm - 0.58}]                        ;# head vias from the centre: outer, inner
set yi [expr {$hm - 1.53}]
lassign $box(rdc,m1) - - - hmd
set yd [expr {$hmd - 0.58}]
set yrt [expr {$yrc + $hm + 0.83}]                ;# the resistor ring's top bar
set yccm [expr {$yb + 20.0}]
set ylk [expr {max($yb + 13.4, $yz + $yh + 0.8)}]
set ycms [expr {max($yrt + 0.97, $yccm + 9.4)}]   ;# the cms line's lower edge (capm.11: 1.34 um)
set ytop [expr {$ycms + 1.4}]                     ;# the cell's top edge (the pins' ends)
# the vss frame's inner edge, every block inside it; the lanes outside it
set XF [expr {ceil(10*max($xdq + [dw 2 $pq]/2.0 + 1.85, $xds + 1.435 + 1.0, $xdt + 1.435 + 1.5, \
                          $xa + $cc2 + 1.0, $XP + 2.0, $xrz + $hr + 1.5))/10.0}]
proc lane {k} { expr {$::XF + 3.3 + ($k - 1)*1.8} }
set XE [expr {[lane 4] + 0.5}]
set L_inp [expr {-[lane 1]}]; set L_d1p [expr {-[lane 2]}]; set L_ib [expr {-[lane 3]}]; set L_outp [expr {-[lane 4]}]
set L_inn [lane 1];           set L_d1n [lane 2];           set L_vbn [lane 3];         set L_outn [lane 4]
puts [format "olf_ota_flt: frame at +-%.2f, PMOS ring +-%.2f, rows y %.2f %.2f %.2f, quad ring %.2f, PMOS %.2f, band %.2f, top %.2f" \
          $XF $XP $yc0 $yc1 $yc2 $HQ $yp $yb $ytop]

# ---------------------------------------------------------------- input quad
# the pair's common-centroid quad, its rails, channels and tracks (layout/draw.tcl); each
# sub-row's units, A (inp, d1p) or B (inn, d1n)
set patterns {
    1a {A B B A}
    1b {A B B A}
    2a {B A A B}
    2b {B A A B}
}
quad $pq d1p d1n
# the quad ring's top bar (p+, vss) between the frame's sides (its bottom is the tail row's rail)
tapbar p [expr {-$XF-1.0}] [expr {$HQ-0.6}] [expr {$XF+1.0}] $HQ 1 0.2
# the tail goes down to MT in three metal1 lines in the gaps between the device columns, through
# a via1 group each above the tail row's gate bar, then on metal2 to MT's drain strap
set ytv [expr {$yc2 + 4.05}]
foreach x [list [expr {-$cp}] 0 $cp] {
    r m1 [expr {$x-0.3}] [expr {$ytv-0.3}] [expr {$x+0.3}] $yrail
    vias 1 tail [expr {$x-0.5}] [expr {$ytv-0.13}] [expr {$x+0.5}] [expr {$ytv+0.13}]
    r m2 [expr {$x-0.4}] [expr {$yc2+0.6}] [expr {$x+0.4}] [expr {$ytv+0.18}]
}
strap tail_line m1 0.6
strap tail_drop m2 0.8

# ---------------------------------------------------------------- the vss frame and the NMOS rows
# the frame: a p+ tap bar up each side from the bottom rail to the band's tap bar, under 2 um of
# metal1 (from 0.3 um above the cell's bottom edge, so that the bottom rail's metal is the edge)
foreach s {-1 1} {
    set xc [expr {$s*($XF + 1.0)}]
    tapbar p [expr {$xc-0.3}] [expr {$ybot+0.3}] [expr {$xc+0.3}] [expr {$yb+0.6}] 1 0.5 2.0
}
strap frame m1 2.0
# class-A sinks M6p (outp) and M6n (outn), crossed over two rows, vbn from its lane (sinks,
# layout/draw.tcl)
sinks $pp $L_vbn
# tail row, the quad ring's bottom: MSp | MT | MNB0 | MT | MSn, dummies at the ends; gates on top
# (vbn), sources down to the rail, MT's drains on a metal2 strap that the tail lines reach. MS
# (W 10, L 4, one finger) stands on the row's lower edge; its gate bar joins the row's by a
# metal1 jumper in the gap to MT.
rail $yc2 1.6 rail_tail
foreach {cell cx nf p} [list nt [expr {-$xmt}] $TAIL_NF $pp  nb0 0 5 $pp  nt $xmt $TAIL_NF $pp] {
    put $cell $cx $yc2
    sources_down $cx $nf $yc2 $p
}
foreach s {-1 1} {
    set cx [expr {$s*$xms}]
    put mst $cx [expr {$yc2+2.5}]
    # MSp's source is its right strip, MSn's its left one: strip 1 either way (sx counts from the left)
    set xsrc [sx $cx 1 $ps 1]
    set xdrn [sx $cx 1 $ps 0]
    if {$s > 0} { set xsrc [sx $cx 1 $ps 0]; set xdrn [sx $cx 1 $ps 1] }
    r m1 [expr {$xsrc-0.115}] [expr {$yc2-2.95}] [expr {$xsrc+0.115}] [expr {$yc2-2.4}]
    set xj [expr {$s*$xjt}]
    gatebar $cx [expr {$yc2+2.5}] 1 $ps 5 0.275 t [expr {min($cx-0.48, $xj-0.15)}] [expr {max($cx+0.48, $xj+0.15)}]
    r m1 [expr {$xj-0.15}] [expr {$yc2+2.7}] [expr {$xj+0.15}] [expr {$yc2+7.9}]
    # drain (d1p, d1n) to its lane
    v1 $xdrn [expr {$yc2-1}]
    set lane [expr {$s < 0 ? $L_d1p : $L_d1n}]
    r m2 [expr {min($lane,$xdrn)-0.5}] [expr {$yc2-1.4}] [expr {max($lane,$xdrn)+0.5}] [expr {$yc2-0.6}]
    v2 $lane [expr {$yc2-1}]
}
gatebar 0 $yc2 1 $pp 2.5 0.275 t [expr {-$xjt-0.15}] [expr {$xjt+0.15}]
foreach cx [list [expr {-$xmt}] $xmt] {
    for {set k 0} {$k <= $TAIL_NF} {incr k 2} { v1 [sx $cx $TAIL_NF $pp $k] [expr {$yc2+1}] }
}
r m2 [expr {[sx [expr {-$xmt}] $TAIL_NF $pp 0]-0.2}] [expr {$yc2+0.6}] [expr {[sx $xmt $TAIL_NF $pp $TAIL_NF]+0.2}] [expr {$yc2+1.4}]
strap mt_drain m2 0.8
# MNB0, the diode: its drains (even) up to the gate bar
foreach k {0 2 4} {
    set x [sx 0 5 $pp $k]
    r m1 [expr {$x-0.115}] [expr {$yc2+2.4}] [expr {$x+0.115}] [expr {$yc2+2.8}]
}
# vbn from its lane to the gate bar's right end
v1 $xjt [expr {$yc2+2.89}]
r m2 [expr {$xjt-0.2}] [expr {$yc2+2.69}] [expr {$L_vbn+0.5}] [expr {$yc2+3.09}]
v2 $L_vbn [expr {$yc2+2.89}]
dummy n2 [expr {-$xdt}] $yc2 [expr {-$XF-0.5}] [expr {$yc2-3.0}] [expr {-$xdt}] $yc2
dummy n2 $xdt $yc2 $xdt [expr {$yc2-3.0}] [expr {$XF+0.5}] $yc2

# ---------------------------------------------------------------- PMOS rows
# One n-well with an n+ ring on vdd: its top bar is the vdd rail (2 um of metal1 under 2.4 um of
# metal2, which runs on to the cell's left and right edges: the vdd pins), its sides carry 2 um
# of metal1; rails (n+ tap under 1.6 um of metal1) between the rows join the sides. Gates below
# each diffusion on metal1 bars (M5 also above: its contacts alternate). Sources of the L >= 1.5
# devices go up to the rail above on metal1; M5's sources (S) and drains (D) run out on metal2
# straps, to the ring's side and to the outp / outn lane.
r nwell [expr {-$XP-0.2}] [expr {$yp-3.3}] [expr {$XP+0.2}] [expr {$ytr+2.2}]
tapbar n [expr {-$XP}] [expr {$yp-3.1}] $XP [expr {$yp-2.5}] 1 0.2
tapbar n [expr {-$XP}] [expr {$ytr+0.7}] $XP [expr {$ytr+1.3}] 1 0.2 2.0
tapbar n [expr {-$XP}] [expr {$yp-3.1}] [expr {-$XP+0.6}] [expr {$ytr+1.3}] 1 0.5 2.0 0.7
tapbar n [expr {$XP-0.6}] [expr {$yp-3.1}] $XP [expr {$ytr+1.3}] 1 0.5 2.0 -0.7
foreach yr [list $yr1 $yr2] {
    tapbar n [expr {-$XP}] [expr {$yr-0.3}] $XP [expr {$yr+0.3}] 1 0.6 1.6
}
strap vdd_rail m1 2.0
strap vdd_ring_side m1 2.0
strap vdd_row_rail m1 1.6
r m2 [expr {-$XE}] [expr {$ytr-0.1}] $XE [expr {$ytr+2.3}]
strap vdd_rail m2 2.4
vias 1 vdd_corner [expr {-$XP+0.1}] [expr {$ytr+0.1}] [expr {-$XP+1.9}] [expr {$ytr+1.9}]
vias 1 vdd_corner [expr {$XP-1.9}] [expr {$ytr+0.1}] [expr {$XP-0.1}] [expr {$ytr+1.9}]
set n [expr {int(floor(2*$XP/15.0))}]
for {set i 1} {$i < $n} {incr i} {
    set x [expr {-$XP + $i*2*$XP/$n}]
    vias 1 vdd_rail [expr {$x-0.6}] [expr {$ytr+0.2}] [expr {$x+0.6}] [expr {$ytr+1.8}]
}
# rows: each load block centred on x = 0, its drains alternating in pairs (strip 4j: A, d1p;
# strip 4j+2: B, d1n) on bands A and B out to the d1p and d1n lanes
set yc5 [expr {$yp + 5.0}]
put m3_$nl1 0 [expr {$yp+1.5}]
put m3_$nl2 0 [expr {$y2+1.5}]
put m3_$nl3 0 [expr {$y3+1.5}]
foreach s {-1 1} {
    put m5 [expr {$s*$xm5}] $yc5
    put mc [expr {$s*$xmc}] [expr {$y2+1.5}]
}
put pb0 $xb0 [expr {$y3+1.5}]
put pb1 $xb1 [expr {$y3+1.5}]
dummy pd [expr {-$xpd}] $yc5 [expr {-$XP+1.9}] $yc5 [expr {-$xpd}] $yc5
dummy pd $xpd $yc5 $xpd $yc5 [expr {$XP-1.9}] $yc5
dummy pdl [expr {-$xd2}] [expr {$y2+1.5}] [expr {-$XP+1.9}] [expr {$y2+1.5}] [expr {-$xd2}] [expr {$y2+1.5}]
dummy pdl $xd2 [expr {$y2+1.5}] $xd2 [expr {$y2+1.5}] [expr {$XP-1.9}] [expr {$y2+1.5}]
dummy pdb $xd3l [expr {$y3+1.5}] [expr {-$XP+1.9}] [expr {$y3+1.5}] $xd3l [expr {$y3+1.5}]
dummy pdb $xd3r [expr {$y3+1.5}] $xd3r [expr {$y3+1.5}] [expr {$XP-1.9}] [expr {$y3+1.5}]
# sources (odd strips) of the L >= 1.5 devices up to the rail above
foreach {cx nf p y0 yr} [list 0 $nl1 $pl $yp $yr1  0 $nl2 $pl $y2 $yr2  0 $nl3 $pl $y3 [expr {$ytr+0.8}] \
                             [expr {-$xmc}] 12 $pl $y2 $yr2  $xmc 12 $pl $y2 $yr2 \
                             $xb0 8 $pq $y3 [expr {$ytr+0.8}]  $xb1 16 $pq $y3 [expr {$ytr+0.8}]] {
    for {set k 1} {$k <= $nf} {incr k 2} {
        set x [sx $cx $nf $p $k]
        r m1 [expr {$x-0.115}] [expr {$y0+2.9}] [expr {$x+0.115}] [expr {$yr-0.7}]
    }
}
# load blocks' drains to bands A and B, out to the lanes
foreach nl $LOAD_NF y0 [list $yp $y2 $y3] {
    set lastA 0; set firstB ""
    for {set k 0} {$k <= $nl} {incr k 2} {
        set x [sx 0 $nl $pl $k]
        if {$k % 4 == 0} {
            v1 $x [expr {$y0+$bA+$bh/2}]; set lastA $x
        } else {
            v1 $x [expr {$y0+$bB+$bh/2}]; if {$firstB eq ""} { set firstB $x }
        }
    }
    r m2 [expr {$L_d1p-0.5}] [expr {$y0+$bA}] [expr {$lastA+0.2}] [expr {$y0+$bA+$bh}]
    r m2 [expr {$firstB-0.2}] [expr {$y0+$bB}] [expr {$L_d1n+0.5}] [expr {$y0+$bB+$bh}]
    v2 $L_d1p [expr {$y0+$bA+$bh/2}]
    v2 $L_d1n [expr {$y0+$bB+$bh/2}]
}
# M5p and M5n (pitch p5): sources to the ring's side, drains to the outp / outn lane
# (source_straps, layout/draw.tcl)
source_straps $xm5 $M5_NF $p5 m5
# M5 gate bars above and below (its pads alternate), joined at the inner end; fed from the
# d1p / d1n lane on the lower bar's outer end
foreach s {-1 1} {
    set cx [expr {$s*$xm5}]
    set xj [expr {$cx - $s*($w5/2.0 + 0.475)}]
    set xl [expr {min([gx $cx $M5_NF $p5 0]-0.145, $xj-0.2)}]
    set xr [expr {max([gx $cx $M5_NF $p5 [expr {$M5_NF-1}]]+0.145, $xj+0.2)}]
    gatebar $cx $yc5 $M5_NF $p5 5.0 0.32 t $xl $xr
    gatebar $cx $yc5 $M5_NF $p5 5.0 0.32 b $xl $xr
    set xv [gx $cx $M5_NF $p5 [expr {$s < 0 ? 0 : $M5_NF-1}]]
    set lane [expr {$s < 0 ? $L_d1p : $L_d1n}]
    r m1 [expr {$xj-0.2}] [expr {$yp-0.665}] [expr {$xj+0.2}] [expr {$yp+10.665}]
    v1 $xv [expr {$yp-0.435}]
    r m2 [expr {min($lane,$xv)-0.5}] [expr {$yp-0.635}] [expr {max($lane,$xv)+0.5}] [expr {$yp-0.235}]
    v2 $lane [expr {$yp-0.435}]
}
# gate bars of the lower rows: the load blocks' (vcmfb), MC3's joined to P2's block (its drains
# down to it), MC4's (dc2; drains down), MPB0's and MPB1's (ibias; MPB0's drains down), these two
# joined by a metal2 line under the row
gatebar 0 [expr {$yp+1.5}] $nl1 $pl 1.5 0.32 b
gatebar 0 [expr {$y2+1.5}] $nl2 $pl 1.5 0.32 b [expr {[sx [expr {-$xmc}] 12 $pl 0]-0.2}] [expr {[gx 0 $nl2 $pl [expr {$nl2-1}]]+0.48}]
gatebar $xmc [expr {$y2+1.5}] 12 $pl 1.5 0.32 b [expr {[sx $xmc 12 $pl 0]-0.2}] [expr {[sx $xmc 12 $pl 12]+0.2}]
gatebar 0 [expr {$y3+1.5}] $nl3 $pl 1.5 0.32 b
gatebar $xb0 [expr {$y3+1.5}] 8 $pq 1.5 0.32 b [expr {[sx $xb0 8 $pq 0]-0.2}] [expr {[sx $xb0 8 $pq 8]+0.2}]
gatebar $xb1 [expr {$y3+1.5}] 16 $pq 1.5 0.32 b
foreach {cx nf} [list $xb0 8 $xb1 16] {
    set x [gx $cx $nf $pq [expr {$nf/2}]]
    v1 $x [expr {$y3-0.435}]
    r m2 [expr {$x-0.2}] [expr {$y3-1.6}] [expr {$x+0.2}] [expr {$y3-0.3}]
}
r m2 [expr {[gx $xb0 8 $pq 4]-0.2}] [expr {$y3-1.6}] [expr {[gx $xb1 16 $pq 8]+0.2}] [expr {$y3-1.2}]
foreach {cx nf y0} [list [expr {-$xmc}] 12 $y2  $xmc 12 $y2  $xb0 8 $y3] {
    set p [expr {$nf == 8 ? $pq : $pl}]
    for {set k 0} {$k <= $nf} {incr k 2} {
        set x [sx $cx $nf $p $k]
        r m1 [expr {$x-0.115}] [expr {$y0-0.3}] [expr {$x+0.115}] [expr {$y0+0.1}]
    }
}
# the three load blocks' gate bars joined on metal3 at x = 0
foreach y0 [list $yp $y2 $y3] { stack 0 [expr {$y0-0.435}] 1 3 }
r m3 -0.2 [expr {$yp-0.435}] 0.2 [expr {$y3-0.435}]
# ibias: MPB0's drains (even strips) out on band C to the ibias lane; vbn: MPB1's drains out on
# band C to the vbn lane
foreach {cx nf} [list $xb0 8 $xb1 16] {
    set xd {}
    for {set k 0} {$k <= $nf} {incr k 2} {
        lappend xd [sx $cx $nf $pq $k]
        v1 [lindex $xd end] [expr {$y3+$bC+$bh/2}]
    }
    if {$cx < 0} {
        r m2 [expr {$L_ib-0.5}] [expr {$y3+$bC}] [expr {[lindex $xd end]+0.2}] [expr {$y3+$bC+$bh}]
        v2 $L_ib [expr {$y3+$bC+$bh/2}]
    } else {
        r m2 [expr {[lindex $xd 0]-0.2}] [expr {$y3+$bC}] [expr {$L_vbn+0.5}] [expr {$y3+$bC+$bh}]
        v2 $L_vbn [expr {$y3+$bC+$bh/2}]
    }
}
# vcmfb (MC3's bar) and dc2 (MC4's bar): up on metal3 to the band
foreach s {-1 1} {
    set x [expr {$s*$xmc}]
    stack $x [expr {$y2-0.435}] 1 3
    r m3 [expr {$x-0.2}] [expr {$y2-0.435}] [expr {$x+0.2}] [expr {$yb-2.3}]
}

# ---------------------------------------------------------------- Cc over the quad
# CCp and CCn: CC_NX x CC_NY MIM units each (the generator joins each column's plates on metal4),
# over the input quad and the tail row: CCp over the left half, CCn (the same array mirrored)
# over the right half. The cover is mirror-symmetric in x, so the quad's A and B devices see it
# alike, and each of the quad's metal2 lines runs under both arrays. Inside the ring only metal1
# and metal2 are used (no via2 near a MIM: capm.8). Bottom plates: the columns' plates joined on
# metal3, the outer column's via3 strip to the outp / outn lane on a metal4 bar at y = 0. Top
# plates: a metal4 bar above the array (zp, zn) to RZp / RZn.
lassign $ref(cc) rx ry
box values 0 0 0 0
getcell ${top}_cc h child ${rx}um ${ry}um parent -${xa}um 0um
put cc $xa 0
foreach s {-1 1} {
    for {set j 0} {$j < $CC_NX - 1} {incr j} {
        set xm [expr {$s*($xa + $coff + ($j + 0.5 - ($CC_NX-1)/2.0)*$dxc)}]
        r m3 [expr {$xm-0.7}] [expr {-$hA}] [expr {$xm+0.7}] $hA
    }
    set xs_ {}
    for {set j 0} {$j < $CC_NX} {incr j} {
        set x [expr {$s*($xa + ($j - ($CC_NX-1)/2.0)*$dxc)}]
        r m4 [expr {$x-0.26}] [expr {$m4t-0.4}] [expr {$x+0.26}] [expr {$hA+2.1}]
        lappend xs_ [expr {abs($x)}]
    }
    set xin [expr {[tcl::mathfunc::min {*}$xs_] - 0.26}]
    set xout [expr {max([tcl::mathfunc::max {*}$xs_] + 0.26, $xrz + 0.3)}]
    r m4 [expr {$s*$xin}] [expr {$hA+1.1}] [expr {$s*$xout}] [expr {$hA+2.1}]
    set lane [expr {$s < 0 ? $L_outp : $L_outn}]
    v3 $lane 0
    set xo [expr {$s*($xa + $cc2 - 0.52)}]
    r m4 [expr {min($lane,$xo)-0.16}] -0.5 [expr {max($lane,$xo)+0.16}] 0.5
}

# ---------------------------------------------------------------- CMFB band
# On one p+ tap bar (vss) at y = yb between the frame's sides. Middle: the resistor row in its
# ring. Each side, low: MC1 MTC1 D (left), MC2 MTC2 D (right); above them CCMp, CCMn; outside,
# RZp and RZn in their rings.
# d1p and d1n: their lanes up to a metal2 channel that runs out to RZp and RZn
foreach s {-1 1} {
    set lane [expr {$s < 0 ? $L_d1p : $L_d1n}]
    v2 $lane [expr {$yb-3.35}]
    r m2 [expr {$lane+$s*0.5}] [expr {$yb-3.55}] [expr {$s*($xrz-0.2)}] [expr {$yb-3.15}]
}
tapbar p [expr {-$XF-1.0}] $yb [expr {$XF+1.0}] [expr {$yb+0.6}] 1 0.3
# CM pair MC1, MC2 (W 10 x 4) and tails MTC1, MTC2 (W 2.5 x 21), all on the band's lower edge
set ymc [expr {$yb+6.4}]
set ymt [expr {$yb+2.65}]
foreach s {-1 1} {
    put mcp [expr {$s*$xmc1}] $ymc
    put mtc [expr {$s*$xmtc}] $ymt
    dummy dmt [expr {$s*$xbd}] $ymt [expr {$s*$xbd}] [expr {$yb+0.2}] [expr {$s*$xbd}] $ymt
    set cx [expr {$s*$xmtc}]
    for {set k 1} {$k <= 21} {incr k 2} {
        set x [sx $cx 21 $pp $k]
        r m1 [expr {$x-0.115}] [expr {$yb+0.3}] [expr {$x+0.115}] [expr {$yb+1.5}]
    }
    # sc1 (sc2): MTC's drains (even) and MC's sources (odd) on a strap in to xland
    for {set k 0} {$k <= 21} {incr k 2} { v1 [sx $cx 21 $pp $k] [expr {$yb+2.9}] }
    set cm [expr {$s*$xmc1}]
    for {set k 1} {$k <= 4} {incr k 2} { v1 [sx $cm 4 $pp $k] [expr {$yb+2.9}] }
    set xo_ [expr {$s < 0 ? [sx $cx 21 $pp 0]-0.2 : [sx $cx 21 $pp 21]+0.2}]
    r m2 [expr {min($xo_, $s*$xland)-0.2}] [expr {$yb+2.5}] [expr {max($xo_, $s*$xland)+0.2}] [expr {$yb+3.3}]
    # vcmfb (dc2): MC's drains (even) on a strap
    for {set k 0} {$k <= 4} {incr k 2} { v1 [sx $cm 4 $pp $k] $ymc }
    r m2 [expr {[sx $cm 4 $pp 0]-0.2}] [expr {$ymc-0.4}] [expr {[sx $cm 4 $pp 4]+0.2}] [expr {$ymc+0.4}]
    gatebar $cm $ymc 4 $pp 5.0 0.275 t
    gatebar $cx $ymt 21 $pp 1.25 0.275 t
    # vbn to MTC's gate bar, up to the vbn line
    set xg [gx $cx 21 $pp 10]
    v1 $xg [expr {$yb+4.29}]
    r m2 [expr {$xg-0.2}] [expr {$yb+4.1}] [expr {$xg+0.2}] [expr {$yb+5.1}]
    # vcmfb and dc2 from the PMOS rows: metal3 up, metal2 in, metal3 up to the strap
    set xr [expr {$s*$xmc}]
    set xd [expr {$s*($xmc1+1.05)}]
    v2 $xr [expr {$yb-2.3}]
    r m2 [expr {min($xr,$xd)-0.2}] [expr {$yb-2.5}] [expr {max($xr,$xd)+0.2}] [expr {$yb-2.1}]
    v2 $xd [expr {$yb-2.3}]
    r m3 [expr {$xd-0.2}] [expr {$yb-2.3}] [expr {$xd+0.2}] $ymc
    v2 $xd $ymc
}
strap sc m2 0.8
# the vbn line across the band, from MTC1's gate to the vbn lane
r m2 [expr {-$xmtc-0.2}] [expr {$yb+4.7}] [expr {$L_vbn+0.5}] [expr {$yb+5.1}]
v2 $L_vbn [expr {$yb+4.9}]
# MC1's gate (cms) on metal3 up to the cms line; MC2's gate (vocm) on metal4 up to the top edge
set xg [expr {$xmc1+0.15}]
set yg [expr {$ymc+5.0+0.39}]
stack [expr {-$xg}] $yg 1 3
r m3 [expr {-$xg-0.2}] $yg [expr {-$xg+0.2}] [expr {$ycms+0.4}]
stack $xg $yg 1 4
r m4 [expr {$xg-0.3}] $yg [expr {$xg+0.3}] $ytop
# the CM sense resistors and RDC, in a p+ ring (x +-(xri+0.6), y yb to yrt+0.6). Units: RCMp1..4
# and RCMn1..4 (W 0.75, RCM_L each) as D P N N P RDC P N N P D, RDC (W 1.5) in the middle; the
# dummies tied to the ring. Each chain is a serpentine: links alternate bottom and top, P's on
# the outer head vias at the bottom and the inner ones at the top, N's the other way.
tapbar p [expr {-$xri-0.6}] $yrt [expr {$xri+0.6}] [expr {$yrt+0.6}] 1 0.3
tapbar p [expr {-$xri-0.6}] $yb [expr {-$xri}] [expr {$yrt+0.6}] 1 0.5
tapbar p $xri $yb [expr {$xri+0.6}] [expr {$yrt+0.6}] 1 0.5
foreach x $xrcm { put rcm -$x $yrc; put rcm $x $yrc }
put rdc 0 $yrc
dummy rcm [expr {-$xrd}] $yrc [expr {-$xri-0.3}] $yrc [expr {-$xrd}] $yrc
dummy rcm $xrd $yrc $xrd $yrc [expr {$xri+0.3}] $yrc
proc link {xa xb y} {
    v1 $xa $y
    v1 $xb $y
    r m2 [expr {min($xa,$xb)-0.2}] [expr {$y-0.2}] [expr {max($xa,$xb)+0.2}] [expr {$y+0.2}]
}
lassign $xrcm r1 r2 r3 r4
# P: outp -> -r4 (top) -> -r1 -> r1 -> r4 (top: cms); N: outn -> r3 (top) -> r2 -> -r2 -> -r3 (top: cms)
link -$r4 -$r1 [expr {$yrc-$yo}]
link $r1 $r4 [expr {$yrc-$yo}]
link -$r1 $r1 [expr {$yrc+$yi}]
link $r3 $r2 [expr {$yrc-$yi}]
link -$r2 -$r3 [expr {$yrc-$yi}]
link $r2 -$r2 [expr {$yrc+$yo}]
# RDC: its lower end (sc1) on metal3 down under the tap bar and out to the sc1 strap; its upper
# end (sc2) on metal3 out past the ring and down to the sc2 strap
stack 0 [expr {$yrc-$yd}] 1 3
r m3 -0.2 [expr {$yb-1.2}] 0.2 [expr {$yrc-$yd}]
r m3 [expr {-$xland-0.2}] [expr {$yb-1.2}] 0.2 [expr {$yb-0.8}]
r m3 [expr {-$xland-0.2}] [expr {$yb-1.2}] [expr {-$xland+0.2}] [expr {$yb+2.9}]
v2 [expr {-$xland}] [expr {$yb+2.9}]
stack 0 [expr {$yrc+$yd}] 1 3
r m3 -0.2 [expr {$yrc+$yd-0.2}] [expr {$xland+0.2}] [expr {$yrc+$yd+0.2}]
r m3 [expr {$xland-0.2}] [expr {$yb+2.9}] [expr {$xland+0.2}] [expr {$yrc+$yd+0.2}]
v2 $xland [expr {$yb+2.9}]
# outp: from its lane to RCMp1's top; outn: from its lane to RCMn1's top (outer head vias)
v1 -$r4 [expr {$yrc+$yo}]
r m2 [expr {$L_outp-0.5}] [expr {$yrc+$yo-0.2}] [expr {-$r4+0.2}] [expr {$yrc+$yo+0.2}]
v2 $L_outp [expr {$yrc+$yo}]
v1 $r3 [expr {$yrc+$yo}]
r m2 [expr {$r3-0.2}] [expr {$yrc+$yo-0.2}] [expr {$L_outn+0.5}] [expr {$yrc+$yo+0.2}]
v2 $L_outn [expr {$yrc+$yo}]
# cms: RCMp4's and RCMn4's tops (inner head vias) up on metal3 to the cms line above the ring,
# which takes MC1's gate and the CCM MIMs' top plates
foreach x [list $r4 -$r3] {
    stack $x [expr {$yrc+$yi}] 1 3
    r m3 [expr {$x-0.2}] [expr {$yrc+$yi}] [expr {$x+0.2}] [expr {$ycms+0.4}]
}
r m3 [expr {-$xccm-0.3}] $ycms [expr {$xccm+0.3}] [expr {$ycms+0.4}]
# CCMp and CCMn: one 16 x 16 MIM each (0.52 pF) at x -+xccm, above MC1 and MC2; bottom plates
# (outp, outn) widened outwards to take a via2 clear of the MIM, then on metal2 to the lanes;
# top plates up on metal4 to the cms line
put ccm [expr {-$xccm}] $yccm
lassign $ref(ccm) rx ry
box values 0 0 0 0
getcell ${top}_ccm h child ${rx}um ${ry}um parent ${xccm}um ${yccm}um
lassign $box(ccm,m3) - c3b - -
foreach s {-1 1} {
    set lane [expr {$s < 0 ? $L_outp : $L_outn}]
    r m3 [expr {$s*($xccm+8.0)}] [expr {$yccm+$c3b}] [expr {$s*($xccm+9.1)}] [expr {$ylk+0.3}]
    v2 [expr {$s*($xccm+8.65)}] $ylk
    r m2 [expr {$lane+$s*0.5}] [expr {$ylk-0.2}] [expr {$s*($xccm+8.45)}] [expr {$ylk+0.2}]
    v2 $lane $ylk
    r m4 [expr {$s*$xccm-0.3}] $yccm [expr {$s*$xccm+0.3}] [expr {$ycms+0.4}]
    v3 [expr {$s*$xccm}] [expr {$ycms+0.2}]
}
# RZp and RZn: each in a p+ ring at x -+xrz on the band's tap bar; bottom head from d1p / d1n (up
# from the channel), top head to zp / zn (down on metal4 to the Cc top-plate bar)
set yzt [expr {$yz + $hz + 0.6}]
foreach s {-1 1} {
    set x [expr {$s*$xrz}]
    put rz $x $yz
    tapbar p [expr {$x-$hr}] $yzt [expr {$x+$hr}] [expr {$yzt+0.6}] 1 0.3
    tapbar p [expr {$x-$hr}] $yb [expr {$x-$hr+0.6}] [expr {$yzt+0.6}] 1 0.5
    tapbar p [expr {$x+$hr-0.6}] $yb [expr {$x+$hr}] [expr {$yzt+0.6}] 1 0.5
    v1 $x [expr {$yz-$yh}]
    r m2 [expr {$x-0.2}] [expr {$yb-3.55}] [expr {$x+0.2}] [expr {$yz-$yh+0.2}]
    stack $x [expr {$yz+$yh}] 1 4
    r m4 [expr {$x-0.3}] [expr {$hA+1.1}] [expr {$x+0.3}] [expr {$yz+$yh+0.2}]
}

# ---------------------------------------------------------------- lanes (metal3)
foreach {x y1 y2_} [list $L_inp [expr {-$yT2-0.25}] $ytop  $L_inn [expr {-$yT1-0.25}] $ytop \
                        $L_d1p [expr {$yc2-1.4}] [expr {$yb-3.1}]  $L_d1n [expr {$yc2-1.4}] [expr {$yb-3.1}] \
                        $L_ib [expr {$y3+$bC}] $ytop  $L_vbn [expr {$yc0+2.6}] [expr {$yb+5.1}] \
                        $L_outp [expr {$yc0+0.5}] $ytop  $L_outn [expr {$yc0-1.5}] $ytop] {
    r m3 [expr {$x-0.5}] $y1 [expr {$x+0.5}] $y2_
}
strap lane_out m3 1.0

# ---------------------------------------------------------------- labels (ports, probed nets)
# the ports as shapes on the cell's edges, each a Magic port numbered in the schematic's order;
# the benches' inner nets on their metal inside
set n 0
foreach {name x} [list inp $L_inp inn $L_inn outp $L_outp outn $L_outn] {
    lab $name metal3 [expr {$x-0.5}] [expr {$ytop-1.0}] [expr {$x+0.5}] $ytop
    port make [incr n]
}
lab vocm metal4 [expr {$xg-0.3}] [expr {$ytop-1.0}] [expr {$xg+0.3}] $ytop
port make [incr n]
lab ibias metal3 [expr {$L_ib-0.5}] [expr {$ytop-1.0}] [expr {$L_ib+0.5}] $ytop
port make [incr n]
lab vdd metal2 [expr {-$XE}] [expr {$ytr-0.1}] [expr {-$XE+2.4}] [expr {$ytr+2.3}]
port make [incr n]
lab vdd metal2 [expr {$XE-2.4}] [expr {$ytr-0.1}] $XE [expr {$ytr+2.3}]
port make $n
lab vss metal1 [expr {-$XF-2.0}] $ybot [expr {$XF+2.0}] [expr {$ybot+1.0}]
port make [incr n]
lab d1p metal3 [expr {$L_d1p-0.5}] [expr {$yc1a-2}] [expr {$L_d1p+0.5}] [expr {$yc1a+2}]
lab d1n metal3 [expr {$L_d1n-0.5}] [expr {$yc1a-2}] [expr {$L_d1n+0.5}] [expr {$yc1a+2}]
lab vbn metal3 [expr {$L_vbn-0.5}] [expr {$yc1a-2}] [expr {$L_vbn+0.5}] [expr {$yc1a+2}]
lab cms metal3 -1.0 $ycms 1.0 [expr {$ycms+0.4}]
lab tail metal1 -1.0 [expr {$yrail-0.5}] 1.0 [expr {$yrail+0.5}]
lab vcmfb metal3 [expr {-$xmc-0.2}] [expr {$yb-6.0}] [expr {-$xmc+0.2}] [expr {$yb-5.0}]
lab dc2 metal3 [expr {$xmc-0.2}] [expr {$yb-6.0}] [expr {$xmc+0.2}] [expr {$yb-5.0}]
lab sc1 metal2 [expr {-$xmtc-1.0}] [expr {$yb+2.5}] [expr {-$xmtc+1.0}] [expr {$yb+3.3}]
lab sc2 metal2 [expr {$xmtc-1.0}] [expr {$yb+2.5}] [expr {$xmtc+1.0}] [expr {$yb+3.3}]
lab zp metal4 [expr {-$xrz-0.3}] [expr {$yp+2.0}] [expr {-$xrz+0.3}] [expr {$yp+3.0}]
lab zn metal4 [expr {$xrz-0.3}] [expr {$yp+2.0}] [expr {$xrz+0.3}] [expr {$yp+3.0}]

# ---------------------------------------------------------------- write and check
finish $top
