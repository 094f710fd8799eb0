# olf_bias: the constant-gm bias, drawn on the kit's device generators.
# `make layout` runs this in build/layout (magic -dnull -noconsole, the kit's magicrc) and gets
# olf_bias.gds there. Each device is one cell from sky130::*_draw; the top cell places them and
# draws the wires. Units are um; the origin is the cell's lower left corner.
#
# Floorplan, bottom to top (the schematic's 23 devices as 28 units, and 8 dummies):
#   vss rail      p+ tap under 1 um of metal1, the cell's bottom edge (the vss pin)
#   unit row      D M2 M2 Mo_lna M1 Mo_eq Mo_bq M2 M2 D: the nbias units, W 16 L 4 each; the
#                 sources on vss go down to the rail, the drains up on metal2 bands over the row
#   p+ tap bar    across the cell
#   cascode row   D Mco_lna Mc1 Mco_eq Mco_bq D, W 8 L 1 each; Mcb; Minj over Mpd (start-up);
#                 Rs as D Rs1 Rs2 Rs3 D (res_high_po W 1.5 L 9.54)
#   PMOS row      D M3 M4 Mb M4 M3 D (W 8 L 2 units, sources up to the vdd rail), beside it the
#                 pull-up Mpu1..Mpu5 stacked, in one n-well inside an n+ ring whose top bar is the
#                 vdd rail, the cell's top edge (the vdd pin)
# A p+ ring (vss) holds the NMOS part, the n+ ring (vdd) the n-well: each supply is one piece of
# metal1, not joined through tap diffusion. The nets between the parts run on metal3 lanes, one
# lane a net, from metal2 bands over each row; ib_lna, ib_eq and ib_bq are their lanes' top ends
# at the top edge. Currents are tens of uA: minimum widths and single cuts serve; the script
# prints each supply strap and each output via for the current table (`strap`, `vias` lines).
# The cell is 54.79 x 47.30 um (2592 um2), its width set by the unit row.

set top olf_bias
# `load` would read a cell left on disk by an earlier run: start from none (this runs in
# build/layout, the script's own run folder)
foreach f [glob -nocomplain ${top}.mag ${top}_*.mag] { file delete $f }

# ---------------------------------------------------------------- counts and sizes
# (the schematic's devices, as drawn: one generator cell a unit; the schematic's nf are units here)
set RS_W 1.5        ;# Rs1..Rs3: W off the kit's fixed widths (generic model), L for 2.33 k each
set RS_L 9.54
set PU 5.2          ;# unit row pitch (W 16 L 4 units)
set PC 2.6          ;# cascode row pitch (W 8 L 1)
set PP 3.4          ;# PMOS row pitch (W 8 L 2)
set PR 2.8          ;# resistor pitch (the units' RPM 0.84 um apart, rpm.2)
set PS 1.7          ;# pull-up stack pitch

# ---------------------------------------------------------------- shared procs
# boxes, vias, taps, rings, labels, device cells (layout/draw.tcl)
source [file join [file dirname [file normalize [info script]]] draw.tcl]

load $top

# ---------------------------------------------------------------- devices
# every MOS is one finger; gate contact on top (t) or at the bottom (b)
array set L {}; array set W {}; array set G {}
proc mos {name kind w l side} {
    global L W G
    set L($name) $l; set W($name) $w; set G($name) $side
    if {$side eq "t"} { set tb {topc 1 botc 0} } else { set tb {topc 0 botc 1} }
    dev $name sky130_fd_pr__$kind [dict merge [list w $w l $l nf 1 guard 0] $tb] [string index $kind 0]diff
}
mos u   nfet_01v8 16 4 t      ;# M1, Mo_*, M2 units and the row's dummies
mos c   nfet_01v8 8 1 t       ;# Mc1, Mco_*, dummies
mos cb  nfet_01v8 0.6 2 t     ;# Mcb
mos pd  nfet_01v8 1 1 t       ;# Mpd
mos inj nfet_01v8 0.42 4 t    ;# Minj
mos p   pfet_01v8 8 2 b       ;# M3, M4, Mb units and dummies
mos pu  pfet_01v8 0.42 7.5 t  ;# Mpu1..Mpu5
dev rs sky130_fd_pr__res_high_po_1p41 [list w $RS_W l $RS_L guard 0] ppolyres
# a device's left and right strips (centres) about its centre cx; its gate bar's centre y about
# its centre cy (the generator's strips are 0.23 wide, the gate bar 0.205 to 0.435 off the diffusion)
proc xl {d cx} { expr {$cx - $::L($d)/2.0 - 0.145} }
proc xr {d cx} { expr {$cx + $::L($d)/2.0 + 0.145} }
proc yg {d cy} { expr {$::G($d) eq "t" ? $cy + $::W($d)/2.0 + 0.32 : $cy - $::W($d)/2.0 - 0.32} }
# a strip (centre x) from its diffusion (centre cy) on to y, in metal1
proc ext {d x cy y} {
    set h [expr {$::W($d)/2.0}]
    r m1 [expr {$x-0.115}] [expr {min($y, $cy-$h)}] [expr {$x+0.115}] [expr {max($y, $cy+$h)}]
}
# a metal3 lane (0.4 wide) from y1 to y2; lanes(): every lane, checked for spacing at the end
set lanes {}
proc lane {net x y1 y2} {
    r m3 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
    lappend ::lanes [list $net $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]]
}
# a metal2 band 0.4 high at y over the x's given
proc band {y args} {
    r m2 [expr {[tcl::mathfunc::min {*}$args]-0.2}] [expr {$y-0.2}] [expr {[tcl::mathfunc::max {*}$args]+0.2}] [expr {$y+0.2}]
}
# a metal2 stub at y from x to the lane at xl, with its via2
proc tolane {x y xl} {
    r m2 [expr {min($x,$xl)-0.2}] [expr {$y-0.19}] [expr {max($x,$xl)+0.2}] [expr {$y+0.19}]
    v2 $xl $y
}
# single cuts on an output's path, printed for the current table
proc cut1 {name x y} { vias 1 $name [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
proc cut2 {name x y} { vias 2 $name [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }

# ---------------------------------------------------------------- the floorplan's numbers
set XU0 4.0                                     ;# the unit row's first dummy
set XE [expr {$XU0 + 9*$PU + 2.29 + 1.7}]       ;# the cell's right edge (ring 0.8 clear)
set yU 10.0                                     ;# unit row centre (diffusion 2 to 18)
set ygU [yg u $yU]                              ;# its gate line
set yT 18.9                                     ;# the p+ bar between the rows (lower edge)
set yCt 28.3                                    ;# the cascode row's diffusion top
set yC [expr {$yCt - 4.0}]                      ;# cascode centre
set ygC [yg c $yC]
set yR 27.0                                     ;# Rs centre
set yPT 34.6                                    ;# the p+ ring's top bar (lower edge)
set yN 36.2                                     ;# the n+ ring's lower edge
set yP 41.6                                     ;# PMOS row centre (diffusion 37.6 to 45.6)
set ygP [yg p $yP]
set yNT 46.2                                    ;# the n+ ring's top bar (lower edge)
set YT [expr {$yNT + 1.1}]                      ;# the cell's top edge
# unit row: D M2 M2 Mo_lna M1 Mo_eq Mo_bq M2 M2 D
set urow {Dl M2a M2b Mo_lna M1 Mo_eq Mo_bq M2c M2d Dr}
foreach n $urow k {0 1 2 3 4 5 6 7 8 9} { set xu($n) [expr {$XU0 + $k*$PU}] }
# cascode row: D Mco_lna Mc1 Mco_eq Mco_bq D, then Mcb
set crow {Dl Mco_lna Mc1 Mco_eq Mco_bq Dr}
foreach n $crow k {0 1 2 3 4 5} { set xc($n) [expr {2.6 + $k*$PC}] }
set xcb 19.0
# PMOS row: D M3 M4 Mb M4 M3 D
set prow {Dl M3a M4a Mb M4b M3b Dr}
foreach n $prow k {0 1 2 3 4 5 6} { set xp($n) [expr {2.8 + $k*$PP}] }
set xpu 32.0
# start-up: Minj's drain strip between the nbias lane (left) and the pbias lane (right), 1 um
# each side; the x lane on Minj's gate, Mpd under Minj with its drain on the x lane
set xnb2 [expr {$xu(M1)}]                       ;# nbias lane, from M1's gate
set xd [expr {$xnb2 + 1.0}]
set xpb [expr {$xd + 1.0}]
set xinj [expr {$xd + $L(inj)/2.0 + 0.145}]
set xx [expr {$xpb + 2.0}]
set xpd [expr {$xx - $L(pd)/2.0 - 0.145}]
set yinj [expr {$yCt - $W(inj)/2.0}]
set ypd [expr {$yinj - 2.0}]
# Rs row: D Rs1 Rs2 Rs3 D
set rrow {Dl Rs1 Rs2 Rs3 Dr}
foreach n $rrow k {0 1 2 3 4} { set xr_($n) [expr {33.0 + $k*$PR}] }
# lanes: each net's x
set ln(no_lna) [xl c $xc(Mco_lna)];  set ln(ib_lna) [xr c $xc(Mco_lna)]
set ln(n1)     [xl c $xc(Mc1)];      set ln(nbias)  [xr c $xc(Mc1)]
set ln(no_eq)  [xl c $xc(Mco_eq)];   set ln(ib_eq)  [xr c $xc(Mco_eq)]
set ln(no_bq)  [xl c $xc(Mco_bq)];   set ln(ib_bq)  [xr c $xc(Mco_bq)]
set ln(vcas) [xl cb $xcb]
set ln(nbias2) $xnb2
set ln(pbias) $xpb
set ln(x) $xx
set ln(ns) $xr_(Rs1)
# metal2 bands over the unit row (y) and over the PMOS row
set bU(pbias) 16.8; set bU(ns) 15.9; set bU(n1) 15.0
set bU(no_lna) 14.1; set bU(no_eq) 13.2; set bU(no_bq) 12.3
set bP(pbias) 38.5; set bP(nbias) 39.4; set bP(vcas) 40.3

# ---------------------------------------------------------------- rings and rails
# p+ ring (vss) round the NMOS part, its bottom bar under the vss rail (metal1 to the edge)
ring p 0.3 0.3 [expr {$XE-0.3}] [expr {$yPT+0.6}]
r m1 0 0 $XE 1.0
tapbar p 0.3 $yT [expr {$XE-0.3}] [expr {$yT+0.6}] 1 0.5
strap vss_rail m1 1.0
strap vss_ring m1 0.29
# n-well and n+ ring (vdd), its top bar under the vdd rail (metal1 to the edge)
r nwell 0.1 [expr {$yN-0.2}] [expr {$XE-0.1}] [expr {$yNT+0.8}]
ring n 0.3 $yN [expr {$XE-0.3}] [expr {$yNT+0.6}]
r m1 0 $yNT $XE $YT
strap vdd_rail m1 1.1
strap vdd_ring m1 0.29

# ---------------------------------------------------------------- unit row
foreach n $urow {
    set x $xu($n)
    if {[string match D? $n]} {
        if {$x < $XE/2} { dummy u $x $yU 0.45 0.5 $x $yU } else { dummy u $x $yU $x 0.5 [expr {$XE-0.45}] $yU }
        continue
    }
    put u $x $yU
    # sources: M2's on ns, the others' down to the vss rail; drains up to their bands
    if {[string match M2* $n]} {
        v1 [xl u $x] $bU(ns)
        v1 [xr u $x] $bU(pbias)
    } else {
        ext u [xl u $x] $yU 0.5
        if {$n eq "M1"} { v1 [xr u $x] $bU(n1) } else { cut1 out_unit [xr u $x] $bU([string map {Mo_ no_} $n]) }
    }
}
strap unit_source m1 0.23
# the gate line (nbias) along the active units' gate bars
r m1 [expr {$xu(M2a)-$L(u)/2.0+0.02}] [expr {$ygU-0.115}] [expr {$xu(M2d)+$L(u)/2.0-0.02}] [expr {$ygU+0.115}]
band $bU(pbias) [xr u $xu(M2a)] [xr u $xu(M2d)] $ln(pbias)
band $bU(ns) [xl u $xu(M2a)] [xl u $xu(M2d)] $ln(ns)
band $bU(n1) [xr u $xu(M1)] $ln(n1)
foreach n {no_lna no_eq no_bq} o {Mo_lna Mo_eq Mo_bq} {
    band $bU($n) [xr u $xu($o)] $ln($n)
    cut2 out_band $ln($n) $bU($n)
}
strap out_band m2 0.4
foreach n {pbias ns n1} { v2 $ln($n) $bU($n) }
# the gate line up to the nbias lanes
foreach x [list $ln(nbias) $ln(nbias2)] { stack $x $ygU 1 3 }

# ---------------------------------------------------------------- cascode row
foreach n $crow {
    set x $xc($n)
    if {[string match D? $n]} { dummy c $x $yC $x [expr {$yT+0.3}] $x $yC; continue }
    put c $x $yC
    # source (left) and drain (right) on their lanes; the gate on the vcas line
    if {$n eq "Mc1"} {
        stack [xl c $x] $yC 1 3
        stack [xr c $x] $yC 1 3
    } else {
        cut1 out_cas [xl c $x] $yC
        cut2 out_cas [xl c $x] $yC
        cut1 out_cas [xr c $x] $yC
        cut2 out_cas [xr c $x] $yC
    }
    v1 $x $ygC
}
# Mcb: the vcas diode, drain (left) on the vcas lane, source down to the p+ bar
set ycb [expr {$yCt - $W(cb)/2.0}]
put cb $xcb $ycb
stack $ln(vcas) $ycb 1 3
ext cb [xr cb $xcb] $ycb [expr {$yT+0.3}]
v1 $xcb [yg cb $ycb]
# the vcas line over the gates, joined to the lane
r m2 [expr {$xc(Mco_lna)-0.2}] [expr {$ygC-0.2}] [expr {$xcb+0.2}] [expr {$ygC+0.2}]
r m2 [expr {$ln(vcas)-0.2}] $ycb [expr {$ln(vcas)+0.2}] $ygC

# ---------------------------------------------------------------- start-up
# Minj: gate on the x lane, source down to the p+ bar
put inj $xinj $yinj
stack $ln(x) [yg inj $yinj] 1 3
ext inj [xr inj $xinj] $yinj [expr {$yT+0.3}]
# Minj's drain: its strip's via and a metal2 stub to the pbias lane
v1 $xd $yinj
tolane $xd $yinj $ln(pbias)
# Mpd: drain (right) on the x lane, source down to the p+ bar, gate to the nbias lane
put pd $xpd $ypd
stack $ln(x) $ypd 1 3
ext pd [xl pd $xpd] $ypd [expr {$yT+0.3}]
v1 $xpd [yg pd $ypd]
tolane $xpd [yg pd $ypd] $ln(nbias2)

# ---------------------------------------------------------------- Rs row
foreach n $rrow {
    set x $xr_($n)
    if {[string match D? $n]} { dummy rs $x $yR $x [expr {$yT+0.3}] $x $yR; continue }
    put rs $x $yR
}
# heads: bottom centre yR - 5.77, top yR + 5.77 (the generator's 2.1 um metal1 heads)
set yhb [expr {$yR - 5.77}]
set yht [expr {$yR + 5.77}]
r m1 $xr_(Rs1) [expr {$yhb-0.7}] $xr_(Rs2) [expr {$yhb+0.7}]        ;# nr1
r m1 $xr_(Rs2) [expr {$yht-0.7}] $xr_(Rs3) [expr {$yht+0.7}]        ;# nr2
r m1 [expr {$xr_(Rs3)-0.3}] [expr {$yT+0.3}] [expr {$xr_(Rs3)+0.3}] $yhb   ;# Rs3 to vss
stack $ln(ns) $yht 1 3

# ---------------------------------------------------------------- PMOS row
foreach n $prow {
    set x $xp($n)
    if {[string match D? $n]} { dummy p $x $yP $x $yP $x [expr {$yNT+0.3}]; continue }
    put p $x $yP
    # sources (left) up to the vdd rail; drains (right) to their bands
    ext p [xl p $x] $yP [expr {$yNT+0.3}]
    switch -glob $n {
        M3* { v1 [xr p $x] $bP(pbias) }
        M4* { v1 [xr p $x] $bP(nbias) }
        Mb  { v1 [xr p $x] $bP(vcas) }
    }
}
strap pmos_source m1 0.23
# the gate line (pbias), joined to the pbias band at M3a
r m1 [expr {$xp(M3a)-$L(p)/2.0+0.02}] [expr {$ygP-0.115}] [expr {$xp(M3b)+$L(p)/2.0-0.02}] [expr {$ygP+0.115}]
v1 $xp(M3a) $ygP
r m2 [expr {$xp(M3a)-0.2}] [expr {$ygP-0.18}] [expr {$xp(M3a)+0.2}] $bP(pbias)
band $bP(pbias) $xp(M3a) [xr p $xp(M3b)] $ln(pbias)
band $bP(nbias) [xr p $xp(M4a)] [xr p $xp(M4b)] $ln(nbias2)
band $bP(vcas) [xr p $xp(Mb)] $ln(vcas)
v2 $ln(pbias) $bP(pbias)
v2 $ln(nbias2) $bP(nbias)
v2 $ln(vcas) $bP(vcas)

# ---------------------------------------------------------------- pull-up stack
# Mpu1 (bottom) .. Mpu5, W 0.42 L 7.5 each, gates on vss. The chain turns at alternate ends:
# vdd - Mpu1 - xu1 (right) - Mpu2 - xu2 (left) - Mpu3 - xu3 (right) - Mpu4 - xu4 (left) - Mpu5 - x
set ypu {}
for {set k 0} {$k < 5} {incr k} {
    set y [expr {$yP - 4.0 + $k*$PS + $W(pu)/2.0}]
    lappend ypu $y
    put pu $xpu $y
}
set xpl [xl pu $xpu]
set xpr [xr pu $xpu]
set hw [expr {$W(pu)/2.0}]
# a link from strip (x, y1) out to xo and along to strip (x, y2)
proc link {x xo y1 y2} {
    global hw
    r m1 [expr {min($x,$xo)-0.115}] [expr {$y1-$hw}] [expr {max($x,$xo)+0.15}] [expr {$y1+$hw}]
    r m1 [expr {min($x,$xo)-0.115}] [expr {$y2-$hw}] [expr {max($x,$xo)+0.15}] [expr {$y2+$hw}]
    r m1 [expr {$xo-0.15}] [expr {min($y1,$y2)-$hw}] [expr {$xo+0.15}] [expr {max($y1,$y2)+$hw}]
}
set xol [expr {$xpl - 0.45}]
set xor [expr {$xpr + 0.45}]
link $xpr $xor [lindex $ypu 0] [lindex $ypu 1]       ;# xu1
link $xpl $xol [lindex $ypu 1] [lindex $ypu 2]       ;# xu2
link $xpr $xor [lindex $ypu 2] [lindex $ypu 3]       ;# xu3
link $xpl $xol [lindex $ypu 3] [lindex $ypu 4]       ;# xu4
# Mpu1's source down to the ring; Mpu5's drain out to the x lane on metal2
link $xpl $xol [lindex $ypu 0] [expr {$yN+0.3+$hw}]
set y5 [lindex $ypu 4]
r m1 [expr {$xpr-0.115}] [expr {$y5-$hw}] [expr {$xor+0.15}] [expr {$y5+$hw}]
v1 [expr {$xor-0.03}] $y5
tolane [expr {$xor-0.03}] $y5 $ln(x)
# the gates: a metal1 line up the stack's middle, down on metal2 to the p+ ring's top bar
set yg0 [yg pu [lindex $ypu 0]]
r m1 [expr {$xpu-0.2}] [expr {$yg0-0.115}] [expr {$xpu+0.2}] [expr {[yg pu $y5]+0.115}]
v1 $xpu $yg0
r m2 [expr {$xpu-0.2}] [expr {$yPT+0.3}] [expr {$xpu+0.2}] $yg0
v1 $xpu [expr {$yPT+0.3}]

# ---------------------------------------------------------------- lanes (metal3)
lane no_lna $ln(no_lna) $bU(no_lna) $yC
lane n1     $ln(n1)     $bU(n1) $yC
lane no_eq  $ln(no_eq)  $bU(no_eq) $yC
lane no_bq  $ln(no_bq)  $bU(no_bq) $yC
lane nbias  $ln(nbias)  $ygU $yC
foreach n {ib_lna ib_eq ib_bq} { lane $n $ln($n) $yC $YT }
strap out_lane m3 0.4
lane vcas   $ln(vcas)   $ycb $bP(vcas)
lane nbias  $ln(nbias2) $ygU $bP(nbias)
lane pbias  $ln(pbias)  $bU(pbias) $bP(pbias)
lane x      $ln(x)      $ypd $y5
lane ns     $ln(ns)     $bU(ns) $yht
foreach a $lanes {
    foreach b $lanes {
        lassign $a na xa a1 a2
        lassign $b nb xb b1 b2
        if {$a ne $b && $na ne $nb && abs($xa-$xb) < 0.7 && $a1 < $b2 && $b1 < $a2} {
            error "olf_bias: lanes $na and $nb are [expr {abs($xa-$xb)}] um apart"
        }
    }
}

# ---------------------------------------------------------------- labels (ports, probed nets)
# the ports as shapes on the cell's edges, each a Magic port numbered in the schematic's order:
# vdd the top rail, vss the bottom rail, the outputs their lanes' top ends; the inner nets that
# the benches name on their metal inside
lab vdd metal1 0 [expr {$YT-1.0}] $XE $YT
port make 1
lab vss metal1 0 0 $XE 1.0
port make 2
set n 2
foreach name {ib_lna ib_eq ib_bq} {
    lab $name metal3 [expr {$ln($name)-0.2}] [expr {$YT-1.0}] [expr {$ln($name)+0.2}] $YT
    port make [incr n]
}
lab pbias metal2 8.0 [expr {$bP(pbias)-0.2}] 9.0 [expr {$bP(pbias)+0.2}]
lab nbias metal2 12.0 [expr {$bP(nbias)-0.2}] 13.0 [expr {$bP(nbias)+0.2}]
lab vcas metal2 15.0 [expr {$bP(vcas)-0.2}] 16.0 [expr {$bP(vcas)+0.2}]
foreach n {ns n1 no_lna no_eq no_bq} {
    lab $n metal2 [expr {$ln($n)+0.5}] [expr {$bU($n)-0.2}] [expr {$ln($n)+1.0}] [expr {$bU($n)+0.2}]
}
lab x metal2 [expr {$ln(x)+0.5}] [expr {$y5-0.19}] [expr {$ln(x)+1.0}] [expr {$y5+0.19}]
lab nr1 metal1 [expr {$xr_(Rs1)+0.8}] [expr {$yhb-0.5}] [expr {$xr_(Rs2)-0.8}] [expr {$yhb+0.5}]
lab nr2 metal1 [expr {$xr_(Rs2)+0.8}] [expr {$yht-0.5}] [expr {$xr_(Rs3)-0.8}] [expr {$yht+0.5}]
foreach n {xu1 xu2 xu3 xu4} k {0 1 2 3} {
    set xo [expr {$k % 2 ? $xol : $xor}]
    set y [expr {([lindex $ypu $k] + [lindex $ypu [expr {$k+1}]])/2.0}]
    lab $n metal1 [expr {$xo-0.15}] [expr {$y-0.2}] [expr {$xo+0.15}] [expr {$y+0.2}]
}

# ---------------------------------------------------------------- write and check
finish $top
