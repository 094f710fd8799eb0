v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=ib_lna}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=ib_eq}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=ib_bq}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 L=2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=pbias}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {M3 W=16 L=2 nf=2: core PMOS diode. L=2 for
matching to M4; wide so Vsg is 1.21 V at 10 uA,
leaving pbias at 0.43 V (slow_cold) for M2 and
Rs} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M4 L=2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l6 lab=nbias}
C {lab_pin.sym} 680 0 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vdd}
T {M4 W=16 L=2 nf=2: matched to M3 (same fingers);
feeds the reference branch Mc1-M1. Vsd 1.0 V at
slow_cold} 750 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Mb L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l10 lab=vcas}
C {lab_pin.sym} 1380 0 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=vdd}
T {Mb W=8 L=2: one finger of M3, 5 uA at tt into
Mcb (cascode bias)} 1450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=Mc1 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 720 330 0 1 {name=l14 lab=n1}
C {lab_pin.sym} 680 300 0 0 {name=l15 lab=vcas}
C {lab_pin.sym} 720 300 0 1 {name=l16 lab=vss}
T {Mc1 W=8 L=1: cascode, the same device as the
output cascodes, so M1 sits at the outputs' Vds
(n1 0.23 V at tt)} 750 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M2 L=4 W=64 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 20 630 0 1 {name=l18 lab=ns}
C {lab_pin.sym} -20 600 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=vss}
T {M2 W=64 L=4 nf=4: K=4 units of M1 as fingers;
with Rs this sets gm(M1) = 0.92/Rs at tt: 131 uS
(122 and 144 uS at slow_cold and fast_hot)} 50 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M1 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l21 lab=n1}
C {lab_pin.sym} 720 630 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 680 600 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} 720 600 0 1 {name=l24 lab=vss}
T {M1 W=16 L=4: the unit. Vgs 0.68 V, Vdsat 0.14 V
at 10 uA (moderate inversion); area 64 um2 for
about 3 % sigma of the core current (6 seeds
tt_mm)} 750 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=Mcb L=2 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l25 lab=vcas}
C {lab_pin.sym} 1420 630 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1380 600 0 0 {name=l27 lab=vcas}
C {lab_pin.sym} 1420 600 0 1 {name=l28 lab=vss}
T {Mcb W=0.6 L=2: diode at 5 uA; vcas 0.95 V (tt)
puts the units' drains 0.09 to 0.10 V above
Vdsat at every corner} 1450 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 900 0 0 {name=Rs1 W=1.5 L=9.54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 870 0 1 {name=l29 lab=ns}
C {lab_pin.sym} 20 930 0 1 {name=l30 lab=nr1}
C {lab_pin.sym} 0 900 0 0 {name=l31 lab=vss}
T {Rs = Rs1..Rs3, 3 x res_high_po W=1.5 L=9.54 in
series, 7.0 kohm at tt: sets 10.0 uA at tt (ns
70 mV). W=1.5, off the kit's fixed widths, so the
extraction keeps the generic (noisy) model; L=9.54
holds the value of the former W=1.41 L=8.9. Units,
drawn in one row with a dummy at each end} 70 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 1200 0 0 {name=Rs2 W=1.5 L=9.54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 1170 0 1 {name=l32 lab=nr1}
C {lab_pin.sym} 20 1230 0 1 {name=l33 lab=nr2}
C {lab_pin.sym} 0 1200 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 20 1500 0 0 {name=Rs3 W=1.5 L=9.54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 1470 0 1 {name=l35 lab=nr2}
C {lab_pin.sym} 20 1530 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 0 1500 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=Mco_lna L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l38 lab=ib_lna}
C {lab_pin.sym} 2120 330 0 1 {name=l39 lab=no_lna}
C {lab_pin.sym} 2080 300 0 0 {name=l40 lab=vcas}
C {lab_pin.sym} 2120 300 0 1 {name=l41 lab=vss}
T {Mco W=8 L=1: output cascode, about 100 Mohm out;
current within 0.3 % from 0.4 to 1.2 V out (tt),
holds to 0.3 V at slow_cold} 2150 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=Mo_lna L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l42 lab=no_lna}
C {lab_pin.sym} 2120 630 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2080 600 0 0 {name=l44 lab=nbias}
C {lab_pin.sym} 2120 600 0 1 {name=l45 lab=vss}
T {Mo W=16 L=4: unit, the same device as M1 (1:1),
10 uA at tt per output; separate instances for
separate mismatch draws} 2150 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=Mco_eq L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l46 lab=ib_eq}
C {lab_pin.sym} 2820 330 0 1 {name=l47 lab=no_eq}
C {lab_pin.sym} 2780 300 0 0 {name=l48 lab=vcas}
C {lab_pin.sym} 2820 300 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=Mo_eq L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l50 lab=no_eq}
C {lab_pin.sym} 2820 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2780 600 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 2820 600 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 300 0 0 {name=Mco_bq L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 270 0 1 {name=l54 lab=ib_bq}
C {lab_pin.sym} 3520 330 0 1 {name=l55 lab=no_bq}
C {lab_pin.sym} 3480 300 0 0 {name=l56 lab=vcas}
C {lab_pin.sym} 3520 300 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 600 0 0 {name=Mo_bq L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 570 0 1 {name=l58 lab=no_bq}
C {lab_pin.sym} 3520 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 3480 600 0 0 {name=l60 lab=nbias}
C {lab_pin.sym} 3520 600 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=Mpu1 L=7.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 4220 30 0 1 {name=l201 lab=xu1}
C {lab_pin.sym} 4180 0 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 4220 0 0 1 {name=l203 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4200 300 0 0 {name=Mpu2 L=7.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 270 0 1 {name=l204 lab=xu1}
C {lab_pin.sym} 4220 330 0 1 {name=l205 lab=xu2}
C {lab_pin.sym} 4180 300 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 4220 300 0 1 {name=l207 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5600 0 0 0 {name=Mpu3 L=7.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 1 {name=l208 lab=xu2}
C {lab_pin.sym} 5620 30 0 1 {name=l209 lab=xu3}
C {lab_pin.sym} 5580 0 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 5620 0 0 1 {name=l211 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5600 300 0 0 {name=Mpu4 L=7.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 270 0 1 {name=l212 lab=xu3}
C {lab_pin.sym} 5620 330 0 1 {name=l213 lab=xu4}
C {lab_pin.sym} 5580 300 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 5620 300 0 1 {name=l215 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5600 600 0 0 {name=Mpu5 L=7.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 570 0 1 {name=l216 lab=xu4}
C {lab_pin.sym} 5620 630 0 1 {name=l217 lab=x}
C {lab_pin.sym} 5580 600 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 5620 600 0 1 {name=l219 lab=vdd}
T {Mpu1..Mpu5 W=0.42 L=7.5 in series, gate at vss:
weak pull-up of x, the leg's only current once
started. Five units of L=7.5 (37.5 um in all) in
place of two of L=20, which lie in a bin whose
model fails its check at ss (design review R3)} 4250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 900 0 0 {name=Mpd L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 870 0 1 {name=l70 lab=x}
C {lab_pin.sym} 4220 930 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 4180 900 0 0 {name=l72 lab=nbias}
C {lab_pin.sym} 4220 900 0 1 {name=l73 lab=vss}
T {Mpd W=1 L=1: strong against Mpu's sub-uA pull-up,
holds x at 15 to 21 mV at the operating point
(nbias 0.67 to 0.70 V)} 4250 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 300 0 0 {name=Minj L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 270 0 1 {name=l74 lab=pbias}
C {lab_pin.sym} 4920 330 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 4880 300 0 0 {name=l76 lab=x}
C {lab_pin.sym} 4920 300 0 1 {name=l77 lab=vss}
T {Minj W=0.42 L=4: with x high it sinks about 11
uA from pbias and turns the PMOS mirror on; at
the operating point its gate is at 15 to 21 mV
(pA)} 4950 280 0 0 0.2 0.2 {}
T {olf_bias: beta-multiplier constant-gm reference. M1 (1 unit) and M2 (4 units) share nbias; Rs degenerates M2; M3/M4 close the loop.} -400 -1000 0 0 0.2 0.2 {}
T {Mc1 and Mcb make M1 a wide-swing cascode mirror: each output is a unit sink Mo with a cascode Mco, sinking 10 uA at tt from the OTA's PMOS diode.} -400 -970 0 0 0.2 0.2 {}
T {Start-up leg Mpu1-Mpu2/Mpd/Minj: x is high only while nbias is below Mpd's threshold; Minj then pulls pbias low. Once started, x is at 15 to 21 mV and the leg draws only Mpu's 0.20-0.36 uA.} -400 -940 0 0 0.2 0.2 {}
T {Runs of 2026-12-25 (scratch decks op, start-up tran uic 10 us and 1 ms ramps, .op from the zero-current guess; ngspice-45; stand-in loads pfet_01v8 W=4 L=1 diodes from vdd; tt / slow_cold / fast_hot):} -400 -910 0 0 0.2 0.2 {}
T {  outputs 10.0 / 7.05 / 14.1 uA (x0.70 and x1.41: moderate inversion, not square law); whole cell with outputs 55.3 / 39.0 / 78.1 uA.} -400 -880 0 0 0.2 0.2 {}
T {  start-up, 0 to vdd in 10 us with uic: every output is within 5 % before the supply reaches 90 % and stays (t_start 0 us) at all three corners;} -400 -850 0 0 0.2 0.2 {}
T {  1 ms ramp and .op from the zero-current guess end at the same operating point. Without Minj the uic run stays at 40 pA for 60 us.} -400 -820 0 0 0.2 0.2 {}
T {The project's startup bench with the whole chain attached (signoff sim, 2026-12-25): t_start_us 0 at tt, slow_cold and fast_hot. Mismatch: 6 tt_mm seeds of the cell's operating point only (scratch).} -400 -790 0 0 0.2 0.2 {}
