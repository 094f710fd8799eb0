# olf_ota_lna: the LNA's two-stage Miller OTA, drawn on the kit's device generators.
# `make layout` runs this in build/layout (magic -dnull -noconsole, the kit's magicrc) and gets
# olf_ota_lna.gds there. Each device is one cell from sky130::*_draw; the top cell places them and
# draws the wires. Units are um; the input pair's quad is centred on (0, 0) and the cell is
# mirror-symmetric about x = 0 (side p left, side n right) but for the bias and CM nets.
#
# Floorplan, bottom to top (every place follows from the counts below):
#   NMOS rows     two rows of the second-stage sinks, M10 and M11 crossed (M11b M10b under
#                 M10a M11a), then the tail row (MS1, MT in two halves round MN0, MS2); a dummy at
#                 each row end; under each row a vss rail (p+ tap, metal1 and metal2), the lowest
#                 one the cell's bottom edge (the vss pin)
#   input quad    M1a..M1d (A, inp) and M2a..M2d (B, inn) as ABBA over BAAB, in four sub-rows
#                 (A B B A twice over B A A B twice), a dummy at each sub-row's ends, tail rails
#                 between the sub-rows; the Miller MIMs CCP and CCN over it (its wiring stays on
#                 metal1 and metal2)
#   PMOS row      D M8 MP0 MC3 [M3/M4 interleaved] MC4 MP1 M9 D in one n-well, an n+ ring (vdd)
#                 round it whose top bar is the vdd rail (metal1 and metal2) out to both edges
#   CMFB band     RZP | CCMP | D MCT1 MC1 | the sensing and degeneration resistors, dummies at the
#                 row's ends, in a ring | MC2 MCT2 D | CCMN | RZN
# A vss frame (p+ tap under 2 um of metal1) runs up both sides from the bottom rail to the band;
# every rail and ring joins it in metal, so that vss is one piece of metal (and vdd another),
# not joined through tap diffusion (design review H4). Outside the frame, metal3 lanes: inp, x1p,
# ibias, outp on the left; inn, x1n, nb, outn on the right. The pins inp, inn, outp, outn and
# ibias are the lanes' top ends at the cell's top edge, vocm a metal4 line to it, vdd the rail's
# ends at the left and right edges, vss the bottom rail at the bottom edge.
# Every strap and via group that carries a supply or an output current is sized for it with the
# kit's figures at 90 C (via1 0.29 mA, via2 0.48 mA a cut; metal1 and metal2 about 1 mA/um for
# design): the script prints each one (`strap` and `vias` lines in its log) for the current table
# in the design notes.
# The cell is 171.8 x 185.25 um (31826 um2, signoff's area figure): its height set by the Miller
# arrays, its width by the sinks' rows (M10, M11: 55 fingers a unit) and the lanes.

set top olf_ota_lna
# `load` would read a cell left on disk by an earlier run: start from none (this runs in
# build/layout, the script's own run folder)
foreach f [glob -nocomplain ${top}.mag ${top}_*.mag] { file delete $f }

# ---------------------------------------------------------------- counts and sizes
# (the schematic's devices, as drawn; change them here, the floorplan follows)
set PAIR_NF 25      ;# input pair: fingers in each of the quad's 16 units (a device is 2 units)
set PAIR_FW 20      ;#   finger width (L = 1): W = 2 x PAIR_NF x PAIR_FW a device (1000), 4 devices a side
set CC_NX 2         ;# Miller capacitors CCP, CCN: MIM arrays of CC_NX x CC_NY units a side
set CC_NY 3
set CC_U 30         ;#   unit, um a side (10.9 pF a side as 2 x 3)
set RZ_W 5          ;# nulling resistors RZP, RZN: one res_high_po unit each (299 ohm at tt)
set RZ_L 3.33
set M8_NF 24        ;# second stage M8, M9: fingers of M8_FW at L = M8_L (W 240)
set M8_FW 10
set M8_L 0.18
set MP_NF 3         ;# bias diode and mirror MP0, MP1: MP_NF fingers of 4 um (W 12, L 1)
set SINK_NF 55      ;# sinks M10, M11: two units of SINK_NF fingers each (W 5, L 1)
set TAIL_NF 45      ;# tail MT: two halves of TAIL_NF fingers (W 5, L 1); MN0 2, MS1 and MS2 1
set LOAD_NF 23      ;# loads M3, M4: LOAD_NF fingers each of LOAD_FW (L = 1), interleaved
set LOAD_FW 6.13

# ---------------------------------------------------------------- shared procs
# boxes, vias, taps, rings, labels, device cells, fingers and gate bars (layout/draw.tcl)
source [file join [file dirname [file normalize [info script]]] draw.tcl]

load $top

# ---------------------------------------------------------------- devices
set pp 1.29          ;# finger pitch at L = 1
set p8 0.48          ;# at M8's L = 0.18 (the generator's: 0.54 at L = 0.25)
# input pair: each unit PAIR_NF fingers of PAIR_FW; top-gated units face a gate channel above,
# bottom-gated ones one below; every sub-row stays within 15 um of a p-tap (LU.2). Dummies: 2 fingers.
dev pairt sky130_fd_pr__nfet_01v8 [list w $PAIR_FW l 1 nf $PAIR_NF guard 0 topc 1 botc 0] ndiff
dev pairb sky130_fd_pr__nfet_01v8 [list w $PAIR_FW l 1 nf $PAIR_NF guard 0 topc 0 botc 1] ndiff
dev dumt  sky130_fd_pr__nfet_01v8 [list w $PAIR_FW l 1 nf 2 guard 0 topc 1 botc 0] ndiff
dev dumb  sky130_fd_pr__nfet_01v8 [list w $PAIR_FW l 1 nf 2 guard 0 topc 0 botc 1] ndiff
# NMOS mirror devices: every finger W = 5, L = 1, as MN0's, so the mirror ratios are finger counts;
# n2 is MN0 and every NMOS row's dummy
dev n1  sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 1 guard 0 topc 1 botc 0} ndiff
dev n2  sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 2 guard 0 topc 1 botc 0} ndiff
dev n4  sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 4 guard 0 topc 1 botc 0} ndiff
dev nt  sky130_fd_pr__nfet_01v8 [list w 5 l 1 nf $TAIL_NF guard 0 topc 1 botc 0] ndiff
dev ns  sky130_fd_pr__nfet_01v8 [list w 5 l 1 nf $SINK_NF guard 0 topc 1 botc 0] ndiff
# PMOS: M3 and M4 as one diffusion of 2 x LOAD_NF fingers whose drains alternate in pairs
# (A B B A A B B ...: common centroid along the row); MC3/MC4 12 um as 2 fingers; MP0/MP1 12 um as
# MP_NF fingers; M8/M9 M8_NF fingers at L = M8_L (the generator alternates their gate contacts top
# and bottom); the row's end dummies are M8's finger, 2 of them
dev m34 sky130_fd_pr__pfet_01v8 [list w $LOAD_FW l 1 nf [expr {2*$LOAD_NF}] guard 0 topc 0 botc 1] pdiff
dev mc  sky130_fd_pr__pfet_01v8 {w 6 l 1 nf 2 guard 0 topc 0 botc 1} pdiff
dev mp  sky130_fd_pr__pfet_01v8 [list w 4 l 1 nf $MP_NF guard 0 topc 0 botc 1] pdiff
dev m8  sky130_fd_pr__pfet_01v8 [list w $M8_FW l $M8_L nf $M8_NF guard 0] pdiff
dev pd  sky130_fd_pr__pfet_01v8 [list w $M8_FW l $M8_L nf 2 guard 0] pdiff
dev cc  sky130_fd_pr__cap_mim_m3_1 [list w $CC_U l $CC_U nx $CC_NX ny $CC_NY] mimcap
dev ccm sky130_fd_pr__cap_mim_m3_1 {w 10 l 10 nx 1 ny 1} mimcap
dev rcm  sky130_fd_pr__res_high_po_1p41 {w 1.5 l 31 guard 0} ppolyres
dev rdeg sky130_fd_pr__res_high_po_0p69 {w 0.75 l 12.76 guard 0} ppolyres
dev rz sky130_fd_pr__res_high_po_5p73 [list w $RZ_W l $RZ_L guard 0] ppolyres

# the floorplan takes each MOS diffusion as nf fingers at the pitch set above: hold the generator to it
foreach {name nf p} [list pairt $PAIR_NF $pp m34 [expr {2*$LOAD_NF}] $pp mp $MP_NF $pp m8 $M8_NF $p8 pd 2 $p8] {
    if {abs($wid($name) - [dw $nf $p]) > 0.005} {
        error [format "olf_ota_lna: %s's diffusion is %.3f um wide, the floorplan takes %.3f" $name $wid($name) [dw $nf $p]]
    }
}

# ---------------------------------------------------------------- the floorplan's numbers
# the quad: unit width, column pitch, columns; half the finger width
set wu [dw $PAIR_NF $pp]
set cp [expr {$wu + 1.0}]
set qx [list [expr {-1.5*$cp}] [expr {-0.5*$cp}] [expr {0.5*$cp}] [expr {1.5*$cp}]]
set hw [expr {$PAIR_FW/2.0}]
set xdq [expr {1.5*$cp + $wu/2.0 + 1.0 + 1.435}]   ;# the quad's dummies
set qend [expr {1.5*$cp + $wu/2.0 + 0.02}]          ;# the quad's last strip, either side
# sub-rows: 1b's centre, the upper tail rail, 1a's centre and the top of the diffusion
set yc1b [expr {2.2 + $hw}]
set yrail [expr {2.2 + 2*$hw + 1.0}]
set yc1a [expr {$yrail + 1.0 + $hw}]
set ytd [expr {$yrail + 1.0 + 2*$hw}]
# the Miller arrays over the quad, placed by their MIMs' centre at x = -+xa: their metal3 plates
# about that centre (ca..cc2, cb..cd), their columns' pitch, the array's half-height
lassign $box(cc,m3) ca cb cc2 cd
set coff [expr {($ca + $cc2)/2.0}]      ;# the plates' centre less the MIMs' centre (the contact side)
set xa [expr {0.97 - $ca}]              ;# the two arrays' plates 1.94 um apart about x = 0
set dxc [expr {($cc2 - $ca + 1.2)/$CC_NX}]
set hA [expr {($cd - $cb)/2.0}]
# the quad's ring (half-height to its outer edge) holds the quad and the arrays
set HQ [expr {max($ytd + 4.1, $hA + 1.5)}]
# NMOS rows: sinks (two units and a dummy at each end), tail (MS1 MT MN0 MT MS2, dummies)
set wS [dw $SINK_NF $pp]
set xs [expr {0.5 + $wS/2.0}]
set xds [expr {0.5 + $wS + 1.0 + 1.435}]
set wT [dw $TAIL_NF $pp]
set xmt [expr {1.435 + 1.0 + $wT/2.0}]
set xms [expr {1.435 + 1.0 + $wT + 1.0 + 0.79}]
set xdt [expr {$xms + 0.79 + 1.0 + 1.435}]
set RP 8.6                                        ;# row pitch
set yc2 [expr {-$HQ - 4.2}]                       ;# tail row
set yc1 [expr {$yc2 - $RP}]                       ;# sinks, M10a M11a
set yc0 [expr {$yc1 - $RP}]                       ;# sinks, M11b M10b
set ybot [expr {$yc0 - 5.85}]                     ;# the bottom rail's lower edge: the cell's
# PMOS row: the M3/M4 block, MC3/MC4, MP0/MP1, M8/M9, the dummies; its ring's outer edge XP
if {$M8_NF % 2} { error "olf_ota_lna: M8_NF must be even (its gate contacts alternate top and bottom)" }
if {$M8_FW < 8.5} { error "olf_ota_lna: M8_FW under 8.5 um leaves no room for the row's five metal2 bands" }
set hb [expr {[dw [expr {2*$LOAD_NF}] $pp]/2.0}]
set xmc [expr {$hb + 1.0 + 1.435}]
set wmp [dw $MP_NF $pp]
set xmp [expr {$hb + 1.0 + 2.87 + 1.5 + $wmp/2.0}]
set w8 [dw $M8_NF $p8]
set xm8 [expr {$hb + 1.0 + 2.87 + 1.5 + $wmp + 1.5 + $w8/2.0}]
set wpd [dw 2 $p8]
set xpd [expr {$xm8 + $w8/2.0 + 1.0 + $wpd/2.0}]
set XP [expr {$xpd + $wpd/2.0 + 1.0 + 2.0}]
set yp [expr {$HQ + 4.4}]                         ;# the PMOS diffusions' lower edge
set ytr [expr {$yp + max($M8_FW, $LOAD_FW, 6.0) + 1.0}]   ;# the vdd rail's lower edge
# metal2 bands across the row (lower edges, above yp): x1p (A), x1n (B), ibias and nb (C),
# M8/M9 drains (D, 1.6 um), sources (S, 1.6 um)
set yA [expr {$yp + 0.8}];  set yB [expr {$yp + 2.0}];  set yC [expr {$yp + 3.2}]
set yD [expr {$yp + 4.4}];  set yS [expr {$yp + 6.4}]
# CMFB band: its tap bar's lower edge yb; the columns of the resistor block (units at -+3.6 ..
# -+12.0, dummies at -+14.8, ring to -+16.7), the CM pair, its dummies, CCM, RZ
set yb [expr {$ytr + 6.6}]
set xrd 14.8
set xri [expr {$xrd + 0.75 + 0.55}]
set xmc1 [expr {$xri + 0.6 + 3.45 + 2.725 - 0.1}]
set xmct [expr {$xmc1 + 6.05}]
set xbd [expr {$xmct + 2.725 + 1.0 + 1.435}]
set xccm [expr {$xbd + 7.54}]
set xrz [expr {$xccm + 6.1 + 2.0 + $RZ_W/2.0 + 1.6}]
set hz [expr {$RZ_L/2.0 + 2.02}]                  ;# RZ's metal1 half-height
set yh [expr {$RZ_L/2.0 + 1.04}]                   ;# RZ's head vias from its centre
# RZ's centre: its ring on the band's tap bar, and its top head's via stack clear above the nb
# line (yb + 7.8 to 8.2) that crosses its column
set yz [expr {max($yb + 2.7 + $hz, $yb + 8.9 - $yh)}]
# CCM's bottom-plate link to the output lane crosses RZ's column: above RZ's top head
set ylk [expr {max($yb + 13.4, $yz + $yh + 0.8)}]
set ytop [expr {$yb + 39.4}]                       ;# the cell's top edge (the pins' ends)
# the vss frame's inner edge, every block inside it; the lanes outside it
set XF [expr {ceil(10*max($xdq + 1.435 + 1.85, $xds + 1.435 + 1.0, $xdt + 1.435 + 1.5, \
                          $xa + $cc2 + 1.0, $XP + 2.0, $xrz + $RZ_W/2.0 + 1.6 + 1.5))/10.0}]
proc lane {k} { expr {$::XF + 3.3 + ($k - 1)*1.8} }
set XE [expr {[lane 4] + 0.5}]                     ;# the cell's left and right edges
# lane x, side p (left, negative) and side n (right, positive)
set L_inp [expr {-[lane 1]}]; set L_x1p [expr {-[lane 2]}]; set L_ib [expr {-[lane 3]}]; set L_outp [expr {-[lane 4]}]
set L_inn [lane 1];           set L_x1n [lane 2];           set L_nb [lane 3];          set L_outn [lane 4]
puts [format "olf_ota_lna: frame at +-%.2f, PMOS ring +-%.2f, rows y %.2f %.2f %.2f, quad +-%.2f, PMOS %.2f, band %.2f, top %.2f" \
          $XF $XP $yc0 $yc1 $yc2 $HQ $yp $yb $ytop]

# ---------------------------------------------------------------- input quad
# the pair's common-centroid quad, its rails, channels and tracks (layout/draw.tcl); each
# sub-row's units, A (inp, x1p) or B (inn, x1n)
set patterns {
    1a {A B B A}
    1b {A B B A}
    2a {B A A B}
    2b {B A A B}
}
quad $pp x1p x1n
# the quad's ring: top and bottom bars (p+, vss) between the frame's sides
tapbar p [expr {-$XF-1.0}] [expr {-$HQ}] [expr {$XF+1.0}] [expr {-$HQ+0.6}] 1 0.2
tapbar p [expr {-$XF-1.0}] [expr {$HQ-0.6}] [expr {$XF+1.0}] $HQ 1 0.2
# the tail goes down to MT in three metal1 lines in the gaps between the device columns, through
# a via1 group each just above the ring, then on metal2 over the ring to MT's drain strap
set ytv [expr {-$HQ + 0.85}]
foreach x [list [expr {-$cp}] 0 $cp] {
    r m1 [expr {$x-0.3}] $ytv [expr {$x+0.3}] $yrail
    vias 1 tail [expr {$x-0.5}] [expr {$ytv-0.13}] [expr {$x+0.5}] [expr {$ytv+0.13}]
    r m2 [expr {$x-0.4}] [expr {$yc2+0.6}] [expr {$x+0.4}] [expr {$ytv+0.18}]
}
strap tail_line m1 0.6
strap tail_drop m2 0.8

# ---------------------------------------------------------------- the vss frame and the NMOS rows
# the frame: a p+ tap bar up each side from the bottom rail to the band's tap bar, under 2 um of
# metal1 (the rows' and rings' currents go down it to the bottom rail)
# (from 0.3 um above the cell's bottom edge, so that the tap's implant stays inside it and the
# bottom rail's metal, the vss pin, is the edge)
foreach s {-1 1} {
    set xc [expr {$s*($XF + 1.0)}]
    tapbar p [expr {$xc-0.3}] [expr {$ybot+0.3}] [expr {$xc+0.3}] [expr {$yb+0.6}] 1 0.5 2.0
}
strap frame m1 2.0
# second-stage sinks M10 (outp) and M11 (outn), crossed over two rows, nb from its lane (sinks,
# layout/draw.tcl)
sinks $pp $L_nb
# tail row: MS1 | MT | MN0 | MT | MS2, dummies at the ends; gates on top (nb), sources down to
# the rail, MT's drains on a metal2 strap that the tail lines reach
rail $yc2 1.6 rail_tail
foreach {cell cx nf} [list n1 [expr {-$xms}] 1  nt [expr {-$xmt}] $TAIL_NF  n2 0 2  nt $xmt $TAIL_NF  n1 $xms 1] {
    put $cell $cx $yc2
    sources_down $cx $nf $yc2 $pp
}
gatebar [expr {-$xms}] $yc2 1 $pp 2.5 0.275 t [expr {[gx [expr {-$xms}] 1 $pp 0]-0.48}] [expr {[gx $xms 1 $pp 0]+0.48}]
foreach cx [list [expr {-$xmt}] $xmt] {
    for {set k 0} {$k <= $TAIL_NF} {incr k 2} { v1 [sx $cx $TAIL_NF $pp $k] [expr {$yc2+1}] }
}
r m2 [expr {[sx [expr {-$xmt}] $TAIL_NF $pp 0]-0.2}] [expr {$yc2+0.6}] [expr {[sx $xmt $TAIL_NF $pp $TAIL_NF]+0.2}] [expr {$yc2+1.4}]
strap mt_drain m2 0.8
# MN0, the diode: its drains (even) up to the gate bar
foreach k {0 2} {
    set x [sx 0 2 $pp $k]
    r m1 [expr {$x-0.115}] [expr {$yc2+2.4}] [expr {$x+0.115}] [expr {$yc2+2.8}]
}
# MS1 and MS2 (start sinks) to the x1p and x1n lanes
set x [sx [expr {-$xms}] 1 $pp 0]
v1 $x [expr {$yc2-1}]
r m2 [expr {$L_x1p-0.5}] [expr {$yc2-1.4}] [expr {$x+0.2}] [expr {$yc2-0.6}]
v2 $L_x1p [expr {$yc2-1}]
set x [sx $xms 1 $pp 0]
v1 $x [expr {$yc2-1}]
r m2 [expr {$x-0.2}] [expr {$yc2-1.4}] [expr {$L_x1n+0.5}] [expr {$yc2-0.6}]
v2 $L_x1n [expr {$yc2-1}]
# nb from its lane to the gate bar's right end
set xf [gx $xms 1 $pp 0]
v1 $xf [expr {$yc2+2.89}]
r m2 [expr {$xf-0.2}] [expr {$yc2+2.69}] [expr {$L_nb+0.5}] [expr {$yc2+3.09}]
v2 $L_nb [expr {$yc2+2.89}]
dummy n2 [expr {-$xdt}] $yc2 [expr {-$XF-0.5}] [expr {$yc2-3.0}] [expr {-$xdt}] $yc2
dummy n2 $xdt $yc2 $xdt [expr {$yc2-3.0}] [expr {$XF+0.5}] $yc2

# ---------------------------------------------------------------- PMOS row
# One n-well with an n+ ring on vdd: its top bar is the vdd rail (2 um of metal1 under 2.4 um of
# metal2, which runs on to the cell's left and right edges: the vdd pins), its sides carry 2 um
# of metal1. Diffusions start at y = yp; gates below on metal1 bars (M8/M9 also above: their
# contacts alternate). The L = 1 devices' sources go up to the rail on metal1; M8's and M9's
# sources (S) and drains (D) run out on metal2 straps, to the ring's side and to the outp / outn
# lane. Left to right: D M8 MP0 MC3 [M3/M4] MC4 MP1 M9 D.
r nwell [expr {-$XP-0.2}] [expr {$yp-3.3}] [expr {$XP+0.2}] [expr {$ytr+2.2}]
tapbar n [expr {-$XP}] [expr {$yp-3.1}] $XP [expr {$yp-2.5}] 1 0.2
tapbar n [expr {-$XP}] [expr {$ytr+0.7}] $XP [expr {$ytr+1.3}] 1 0.2 2.0
tapbar n [expr {-$XP}] [expr {$yp-3.1}] [expr {-$XP+0.6}] [expr {$ytr+1.3}] 1 0.5 2.0 0.7
tapbar n [expr {$XP-0.6}] [expr {$yp-3.1}] $XP [expr {$ytr+1.3}] 1 0.5 2.0 -0.7
strap vdd_rail m1 2.0
strap vdd_ring_side m1 2.0
r m2 [expr {-$XE}] [expr {$ytr-0.1}] $XE [expr {$ytr+2.3}]
strap vdd_rail m2 2.4
# the rail's metal1 and metal2 joined at both corners and along the row
vias 1 vdd_corner [expr {-$XP+0.1}] [expr {$ytr+0.1}] [expr {-$XP+1.9}] [expr {$ytr+1.9}]
vias 1 vdd_corner [expr {$XP-1.9}] [expr {$ytr+0.1}] [expr {$XP-0.1}] [expr {$ytr+1.9}]
set n [expr {int(floor(2*$XP/15.0))}]
for {set i 1} {$i < $n} {incr i} {
    set x [expr {-$XP + $i*2*$XP/$n}]
    vias 1 vdd_rail [expr {$x-0.6}] [expr {$ytr+0.2}] [expr {$x+0.6}] [expr {$ytr+1.8}]
}
set yc8 [expr {$yp + $M8_FW/2.0}]
put m34 0 [expr {$yp + $LOAD_FW/2.0}]
foreach s {-1 1} {
    put m8 [expr {$s*$xm8}] $yc8
    put mc [expr {$s*$xmc}] [expr {$yp+3}]
    put mp [expr {$s*$xmp}] [expr {$yp+2}]
    # the end dummy, tied to the ring's side
    if {$s < 0} {
        dummy pd [expr {-$xpd}] $yc8 [expr {-$XP+1.9}] $yc8 [expr {-$xpd}] $yc8
    } else {
        dummy pd $xpd $yc8 $xpd $yc8 [expr {$XP-1.9}] $yc8
    }
}
# sources (odd strips) of the L = 1 devices up to the rail
set nl [expr {2*$LOAD_NF}]
foreach {cx nf ytop_} [list 0 $nl [expr {$yp+$LOAD_FW}]  [expr {-$xmc}] 2 [expr {$yp+6}]  $xmc 2 [expr {$yp+6}] \
                           [expr {-$xmp}] $MP_NF [expr {$yp+4}]  $xmp $MP_NF [expr {$yp+4}]] {
    for {set k 1} {$k <= $nf} {incr k 2} {
        set x [sx $cx $nf $pp $k]
        r m1 [expr {$x-0.115}] [expr {$ytop_-0.1}] [expr {$x+0.115}] [expr {$ytr+0.1}]
    }
}
# M3 and M4: drains alternate in pairs along the block (strip 4j: A, x1p; strip 4j+2: B, x1n), on
# the straps A and B, out to the x1p and x1n lanes
set lastA 0; set firstB ""
for {set k 0} {$k <= $nl} {incr k 2} {
    set x [sx 0 $nl $pp $k]
    if {$k % 4 == 0} {
        v1 $x [expr {$yA+0.4}]; set lastA $x
    } else {
        v1 $x [expr {$yB+0.4}]; if {$firstB eq ""} { set firstB $x }
    }
}
r m2 [expr {$L_x1p-0.5}] $yA [expr {$lastA+0.2}] [expr {$yA+0.8}]
r m2 [expr {$firstB-0.2}] $yB [expr {$L_x1n+0.5}] [expr {$yB+0.8}]
vias 2 load_x1p [expr {$L_x1p-0.4}] [expr {$yA+0.05}] [expr {$L_x1p+0.4}] [expr {$yA+0.75}]
vias 2 load_x1n [expr {$L_x1n-0.4}] [expr {$yB+0.05}] [expr {$L_x1n+0.4}] [expr {$yB+0.75}]
strap load_drain m2 0.8
# M8 and M9 (pitch p8): sources to the ring's side, drains to the outp / outn lane, each strip by
# a via1 group the strap's height (source_straps, layout/draw.tcl)
source_straps $xm8 $M8_NF $p8 m8
# M8/M9 gate bars: top pads on odd fingers, bottom pads on even ones, joined at the inner end;
# fed from the x1p / x1n lane on the lower bar's outer end
foreach s {-1 1} {
    set cx [expr {$s*$xm8}]
    set xj [expr {$cx - $s*($w8/2.0 + 0.475)}]
    if {$s < 0} {
        gatebar $cx $yc8 $M8_NF $p8 [expr {$M8_FW/2.0}] 0.32 t [expr {[gx $cx $M8_NF $p8 1]-0.145}] [expr {$xj+0.2}]
        gatebar $cx $yc8 $M8_NF $p8 [expr {$M8_FW/2.0}] 0.32 b [expr {[gx $cx $M8_NF $p8 0]-0.145}] [expr {$xj+0.2}]
        set xv [gx $cx $M8_NF $p8 0]
        set lane $L_x1p
    } else {
        gatebar $cx $yc8 $M8_NF $p8 [expr {$M8_FW/2.0}] 0.32 t [expr {$xj-0.2}] [expr {[gx $cx $M8_NF $p8 [expr {$M8_NF-1}]]+0.145}]
        gatebar $cx $yc8 $M8_NF $p8 [expr {$M8_FW/2.0}] 0.32 b [expr {$xj-0.2}] [expr {[gx $cx $M8_NF $p8 [expr {$M8_NF-2}]]+0.145}]
        set xv [gx $cx $M8_NF $p8 [expr {$M8_NF-2}]]
        set lane $L_x1n
    }
    r m1 [expr {$xj-0.2}] [expr {$yp-0.665}] [expr {$xj+0.2}] [expr {$yp+$M8_FW+0.665}]
    v1 $xv [expr {$yp-0.435}]
    r m2 [expr {min($lane,$xv)-0.5}] [expr {$yp-0.635}] [expr {max($lane,$xv)+0.5}] [expr {$yp-0.235}]
    v2 $lane [expr {$yp-0.435}]
}
# M3/M4 and MC3's gate bar (vcmfb; MC3's drains, the even strips, down to it); MC4's (cmr; its
# drains down); MP0's and MP1's (ibias, taken at the middle gate; MP0's drains down), joined by a
# metal2 line under the row
gatebar 0 [expr {$yp+$LOAD_FW/2.0}] $nl $pp [expr {$LOAD_FW/2.0}] 0.32 b [expr {[sx [expr {-$xmc}] 2 $pp 0]-0.2}] [expr {[gx 0 $nl $pp [expr {$nl-1}]]+0.48}]
gatebar $xmc [expr {$yp+3}] 2 $pp 3 0.32 b [expr {[sx $xmc 2 $pp 0]-0.2}] [expr {[sx $xmc 2 $pp 2]+0.2}]
foreach s {-1 1} {
    gatebar [expr {$s*$xmp}] [expr {$yp+2}] $MP_NF $pp 2 0.32 b [expr {[sx [expr {$s*$xmp}] $MP_NF $pp 0]-0.2}] [expr {[gx [expr {$s*$xmp}] $MP_NF $pp [expr {$MP_NF-1}]]+0.48}]
    set x [gx [expr {$s*$xmp}] $MP_NF $pp [expr {$MP_NF/2}]]
    v1 $x [expr {$yp-0.435}]
    r m2 [expr {$x-0.2}] [expr {$yp-1.6}] [expr {$x+0.2}] [expr {$yp-0.3}]
}
r m2 [expr {-$xmp-0.2}] [expr {$yp-1.6}] [expr {$xmp+0.2}] [expr {$yp-1.2}]
set mp0d {}
for {set k 0} {$k <= $MP_NF} {incr k 2} { lappend mp0d [sx [expr {-$xmp}] $MP_NF $pp $k] }
foreach x [list [sx [expr {-$xmc}] 2 $pp 0] [sx [expr {-$xmc}] 2 $pp 2] {*}$mp0d [sx $xmc 2 $pp 0] [sx $xmc 2 $pp 2]] {
    r m1 [expr {$x-0.115}] [expr {$yp-0.3}] [expr {$x+0.115}] [expr {$yp+0.1}]
}
# ibias: MP0's drains (even strips) out on band C to the ibias lane; nb: MP1's drains out on band
# C to the nb lane
foreach s {-1 1} {
    set xd {}
    for {set k 0} {$k <= $MP_NF} {incr k 2} {
        lappend xd [sx [expr {$s*$xmp}] $MP_NF $pp $k]
        v1 [lindex $xd end] [expr {$yC+0.4}]
    }
    if {$s < 0} {
        r m2 [expr {$L_ib-0.5}] $yC [expr {[lindex $xd end]+0.2}] [expr {$yC+0.8}]
        v2 $L_ib [expr {$yC+0.4}]
    } else {
        r m2 [expr {[lindex $xd 0]-0.2}] $yC [expr {$L_nb+0.5}] [expr {$yC+0.8}]
        v2 $L_nb [expr {$yC+0.4}]
    }
}
# vcmfb (MC3's bar) and cmr (MC4's bar): up on metal3 to the band
foreach s {-1 1} {
    set x [expr {$s*$xmc}]
    v1 $x [expr {$yp-0.435}]
    v2 $x [expr {$yp-0.435}]
    r m3 [expr {$x-0.2}] [expr {$yp-0.435}] [expr {$x+0.2}] [expr {$yb-2.3}]
}

# ---------------------------------------------------------------- Cc over the quad
# CCP and CCN: CC_NX x CC_NY MIM units each (the generator joins each column's plates on metal4),
# over the input quad: CCP over its left half, CCN (the same array mirrored) over its right half.
# The cover is mirror-symmetric in x and y, so the quad's A and B devices see it alike (common
# centroid kept), and each of the quad's metal2 lines runs under both arrays, so their coupling
# to outp and outn cancels differentially. Inside the quad only metal1 and metal2 are used (no
# via2 near a MIM: capm.8). Bottom plates: the columns' plates joined on metal3, the outer
# column's via3 strip to the outp / outn lane on a metal4 bar at y = 0. Top plates: a metal4 bar
# above the array (zp, zn) to RZP / RZN.
lassign $ref(cc) rx ry
box values 0 0 0 0
getcell ${top}_cc h child ${rx}um ${ry}um parent -${xa}um 0um
put cc $xa 0
foreach s {-1 1} {
    for {set j 0} {$j < $CC_NX - 1} {incr j} {
        set xm [expr {$s*($xa + $coff + ($j + 0.5 - ($CC_NX-1)/2.0)*$dxc)}]
        r m3 [expr {$xm-0.7}] [expr {-$hA}] [expr {$xm+0.7}] $hA
    }
    # the top plates' stubs, one a column, and the bar from the innermost stub past the outermost
    # one and RZ's riser
    set xs_ {}
    for {set j 0} {$j < $CC_NX} {incr j} {
        set x [expr {$s*($xa + ($j - ($CC_NX-1)/2.0)*$dxc)}]
        r m4 [expr {$x-0.26}] [expr {$hA+0.2}] [expr {$x+0.26}] [expr {$hA+2.1}]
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
# Above the PMOS row, left to right: RZP | CCMP | D MCT1 MC1 | the sensing and degeneration
# resistors | MC2 MCT2 D | CCMN | RZN, on one p+ tap bar (vss) at y = yb between the frame's sides.
# x1p and x1n: their lanes up to a metal2 channel that runs out to RZP and RZN
foreach s {-1 1} {
    set lane [expr {$s < 0 ? $L_x1p : $L_x1n}]
    v2 $lane [expr {$yb-3.35}]
    r m2 [expr {$lane+$s*0.5}] [expr {$yb-3.55}] [expr {$s*($xrz-0.2)}] [expr {$yb-3.15}]
}
tapbar p [expr {-$XF-1.0}] $yb [expr {$XF+1.0}] [expr {$yb+0.6}] 1 0.3
# CM pair and tails, W = 20 as 4 fingers each: D MCT1 MC1 left of the resistors, MC2 MCT2 D
# right of them
set ycm [expr {$yb+3.9}]
foreach cx [list [expr {-$xmct}] [expr {-$xmc1}] $xmc1 $xmct] { put n4 $cx $ycm }
foreach cx [list [expr {-$xmct}] $xmct] {
    for {set k 1} {$k <= 4} {incr k 2} {
        set x [sx $cx 4 $pp $k]
        r m1 [expr {$x-0.115}] [expr {$yb+0.3}] [expr {$x+0.115}] [expr {$yb+1.5}]
    }
}
dummy n2 [expr {-$xbd}] $ycm [expr {-$xbd}] [expr {$yb+0.2}] [expr {-$xbd}] $ycm
dummy n2 $xbd $ycm $xbd [expr {$yb+0.2}] $xbd $ycm
# sc1: MCT1's drains (even) and MC1's sources (odd); sc2 the mirror. vcmfb: MC1's drains; cmr: MC2's
foreach {cx par y} [list [expr {-$xmct}] 0 2.9  [expr {-$xmc1}] 1 2.9  $xmc1 1 2.9  $xmct 0 2.9 \
                        [expr {-$xmc1}] 0 4.9  $xmc1 0 4.9] {
    for {set k $par} {$k <= 4} {incr k 2} { v1 [sx $cx 4 $pp $k] [expr {$yb+$y}] }
}
set xland [expr {$xmc1 - 3.45}]   ;# where RDEG's ends land on the sc straps
r m2 [expr {[sx [expr {-$xmct}] 4 $pp 0]-0.2}] [expr {$yb+2.5}] [expr {-$xland+0.2}] [expr {$yb+3.3}]
r m2 [expr {$xland-0.2}] [expr {$yb+2.5}] [expr {[sx $xmct 4 $pp 4]+0.2}] [expr {$yb+3.3}]
foreach cx [list [expr {-$xmc1}] $xmc1] {
    r m2 [expr {[sx $cx 4 $pp 0]-0.2}] [expr {$yb+4.5}] [expr {[sx $cx 4 $pp 4]+0.2}] [expr {$yb+5.3}]
}
foreach cx [list [expr {-$xmct}] [expr {-$xmc1}] $xmc1 $xmct] { gatebar $cx $ycm 4 $pp 2.5 0.275 t }
# vcmfb and cmr from the PMOS row: metal3 up (above), metal2 out under the sc lines, metal3 up again
foreach s {-1 1} {
    set xr [expr {$s*$xmc}]
    set xd [expr {$s*($xmc1+1.05)}]
    v2 $xr [expr {$yb-2.3}]
    r m2 [expr {min($xr,$xd)-0.2}] [expr {$yb-2.5}] [expr {max($xr,$xd)+0.2}] [expr {$yb-2.1}]
    v2 $xd [expr {$yb-2.3}]
    r m3 [expr {$xd-0.2}] [expr {$yb-2.3}] [expr {$xd+0.2}] [expr {$yb+4.9}]
    v2 $xd [expr {$yb+4.9}]
}
# nb to the tails' gates on metal2, from the nb lane
foreach x [list [expr {-$xmct}] $xmct] {
    v1 $x [expr {$yb+6.79}]
    r m2 [expr {$x-0.2}] [expr {$yb+6.6}] [expr {$x+0.2}] [expr {$yb+8.2}]
}
r m2 [expr {-$xmct-0.2}] [expr {$yb+7.8}] [expr {$L_nb+0.5}] [expr {$yb+8.2}]
v2 $L_nb [expr {$yb+8.0}]
# MC1's gate (cms) on metal3 up to the cms line; MC2's gate (vocm) on metal4 up to the top edge
set xg [expr {$xmc1+0.15}]
stack [expr {-$xg}] [expr {$yb+6.79}] 1 3
r m3 [expr {-$xg-0.2}] [expr {$yb+6.79}] [expr {-$xg+0.2}] [expr {$yb+38.4}]
stack $xg [expr {$yb+6.79}] 1 4
r m4 [expr {$xg-0.3}] [expr {$yb+6.79}] [expr {$xg+0.3}] $ytop
# sensing and degeneration resistors, in a p+ ring (x +-(xri+0.6), y yb to yb+37.7). Units (bodies
# from yb+3.3): RCMP1..4 and RCMN1..4, W = 1.5, L = 31 (6.97 k each at tt, 27.9 k a side), as
# D P N N P | RDEG RDEG | P N N P D; RDEG1 and RDEG2, W = 0.75, L = 12.76 (6.02 k each, 12.0 k);
# the dummies' heads tied to the ring. Each chain is a serpentine: links alternate top and bottom.
# Each unit is its own cell, so their RPM implants must stand 0.84 um apart (rpm.2): pitch 2.8.
tapbar p [expr {-$xri-0.6}] [expr {$yb+37.1}] [expr {$xri+0.6}] [expr {$yb+37.7}] 1 0.3
tapbar p [expr {-$xri-0.6}] $yb [expr {-$xri}] [expr {$yb+37.7}] 1 0.5
tapbar p $xri $yb [expr {$xri+0.6}] [expr {$yb+37.7}] 1 0.5
set yrc [expr {$yb+18.72}]
foreach x {-12.0 -9.2 -6.4 -3.6 3.6 6.4 9.2 12.0} { put rcm $x $yrc }
foreach x {-1.1 1.1} { put rdeg $x [expr {$yb+9.6}] }
dummy rcm [expr {-$xrd}] $yrc [expr {-$xri-0.3}] $yrc [expr {-$xrd}] $yrc
dummy rcm $xrd $yrc $xrd $yrc [expr {$xri+0.3}] $yrc
# heads: bottom vias at yb+1.75 (lo) and yb+2.7 (hi), top at yb+34.74 (lo) and yb+35.69 (hi)
proc link {xa xb y} {
    v1 $xa $y
    v1 $xb $y
    r m2 [expr {min($xa,$xb)-0.2}] [expr {$y-0.2}] [expr {max($xa,$xb)+0.2}] [expr {$y+0.2}]
}
link -12.0 -3.6 [expr {$yb+1.75}]
link 3.6 12.0 [expr {$yb+1.75}]
link -9.2 -6.4 [expr {$yb+2.7}]
link 6.4 9.2 [expr {$yb+2.7}]
link -3.6 3.6 [expr {$yb+34.74}]
link -6.4 6.4 [expr {$yb+35.69}]
link 9.2 12.0 [expr {$yb+34.74}]
link -1.1 1.1 [expr {$yb+16.51}]
# RDEG's ends: metal3 down under the tap bar and out to the sc1 and sc2 straps
foreach s {-1 1} {
    set x [expr {$s*1.1}]
    set xs_ [expr {$s*$xland}]
    stack $x [expr {$yb+2.2}] 1 3
    r m3 [expr {$x-0.2}] [expr {$yb-1.2}] [expr {$x+0.2}] [expr {$yb+2.2}]
    r m3 [expr {min($x,$xs_)-0.2}] [expr {$yb-1.2}] [expr {max($x,$xs_)+0.2}] [expr {$yb-0.8}]
    r m3 [expr {$xs_-0.2}] [expr {$yb-1.2}] [expr {$xs_+0.2}] [expr {$yb+2.9}]
    v2 $xs_ [expr {$yb+2.9}]
}
# outp: from its lane to RCMP1's top (and, lower, to CCMP's plate); outn: from its lane to
# RCMN1's top over the heads (and to CCMN's plate)
v2 $L_outp [expr {$yb+35.69}]
r m2 [expr {$L_outp-0.5}] [expr {$yb+35.49}] -11.8 [expr {$yb+35.89}]
v1 -12.0 [expr {$yb+35.69}]
v2 $L_outn [expr {$yb+36.7}]
r m2 -9.4 [expr {$yb+36.5}] [expr {$L_outn+0.5}] [expr {$yb+36.9}]
v1 -9.2 [expr {$yb+35.69}]
r m2 -9.4 [expr {$yb+35.49}] -9.0 [expr {$yb+36.9}]
# cms: RCMP4 and RCMN4's tops (linked) to a metal3 line above the ring, which takes MC1's gate and
# the CCM MIMs' top plates
v2 10.6 [expr {$yb+34.74}]
r m3 10.4 [expr {$yb+34.74}] 10.8 [expr {$yb+38.4}]
r m3 [expr {-$xccm-0.3}] [expr {$yb+38.0}] [expr {$xccm+0.3}] [expr {$yb+38.4}]
# CCMP and CCMN: one 10 x 10 MIM each (0.21 pF) at x -+xccm, bottom plates (outp, outn) widened
# outwards to take a via2 clear of the MIM, top plates up on metal4 to the cms line
put ccm [expr {-$xccm}] [expr {$yb+9.4}]
lassign $ref(ccm) rx ry
box values 0 0 0 0
getcell ${top}_ccm h child ${rx}um ${ry}um parent ${xccm}um [expr {$yb+9.4}]um
foreach s {-1 1} {
    set lane [expr {$s < 0 ? $L_outp : $L_outn}]
    r m3 [expr {$s*($xccm+6.1)}] [expr {$yb+4.2}] [expr {$s*($xccm+5.0)}] [expr {max($yb+14.6, $ylk+0.3)}]
    v2 [expr {$s*($xccm+5.65)}] $ylk
    r m2 [expr {$lane+$s*0.5}] [expr {$ylk-0.2}] [expr {$s*($xccm+5.45)}] [expr {$ylk+0.2}]
    v2 $lane $ylk
    r m4 [expr {$s*$xccm-0.3}] [expr {$yb+13.9}] [expr {$s*$xccm+0.3}] [expr {$yb+38.4}]
    v3 [expr {$s*$xccm}] [expr {$yb+38.2}]
}
# RZP and RZN: each in a p+ ring at x -+xrz; bottom head from x1p / x1n (up from the channel), top
# head to zp / zn (down on metal4 to the Cc top-plate bar)
set hr [expr {$RZ_W/2.0 + 1.6}]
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
foreach {x y1 y2} [list $L_inp [expr {-$yT2-0.25}] $ytop  $L_inn [expr {-$yT1-0.25}] $ytop \
                        $L_x1p [expr {$yc2-1.4}] [expr {$yb-3.1}]  $L_x1n [expr {$yc2-1.4}] [expr {$yb-3.1}] \
                        $L_ib $yC $ytop  $L_nb [expr {$yc0+2.6}] [expr {$yb+8.2}] \
                        $L_outp [expr {$yc0+0.5}] $ytop  $L_outn [expr {$yc0-1.5}] $ytop] {
    r m3 [expr {$x-0.5}] $y1 [expr {$x+0.5}] $y2
}
strap lane_out m3 1.0

# ---------------------------------------------------------------- labels (ports, probed nets)
# the ports as shapes on the cell's edges: inp, inn, outp, outn, ibias the lanes' top ends, vocm
# its metal4 line's, vdd the rail's ends (left and right), vss the bottom rail; the probed inner
# nets (cms, the first-stage outputs) on their metal inside
# (each a Magic port, numbered in the schematic's order, so that the GDS holds pin shapes)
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
lab cms metal3 -1.0 [expr {$yb+38.0}] 1.0 [expr {$yb+38.4}]
lab x1p metal3 [expr {$L_x1p-0.5}] [expr {$yc1a-2}] [expr {$L_x1p+0.5}] [expr {$yc1a+2}]
lab x1n metal3 [expr {$L_x1n-0.5}] [expr {$yc1a-2}] [expr {$L_x1n+0.5}] [expr {$yc1a+2}]

# ---------------------------------------------------------------- write and check
finish $top
