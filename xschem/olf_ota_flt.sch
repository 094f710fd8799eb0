v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -720 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -680 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -640 0 0 {name=p5 lab=vocm}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 -560 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p8 lab=vss}
T {olf_ota_flt: two-stage Miller fully differential OTA for the equalizer and the biquad. Sizes and currents at tt in the chain (ibias 10 uA), from an .op of the whole chain, 2026-12-25; see each device's note.} -400 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB0 L=2 W=24.0 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {ibias diode, W=24 L=2 (8 fingers): takes the bias's 10 uA at Vsg 1.15 V at tt. Four times the first cut's W=6: at ss, passives low, 1.71 V, 85 C its Vsg of 1.34 V left the bias's output cascode 109 mV out of saturation; now +108 mV (bench headroom, design notes, section 19)} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPB1 L=2 W=48.0 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {2 x MPB0 (W=48, 16 fingers): 20 uA into MNB0} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNB0 L=1 W=25.0 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {vbn diode, 5 units of W=5 L=1 at 4 uA each: Vgs 0.64 V, Vdsat 0.08 V; every NMOS sink is a count of these units} 1060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M1p L=2 W=960 nf=96 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=d1p}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
T {input pair W=960 L=2: 152 uA a side in weak inversion, gm 3.3 mS (white vn about 2 nV, under 6 nV with flicker); Cin about 9 pF} 1560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M1n L=2 W=960 nf=96 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=d1n}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=vss}
T {input pair, matched to M1p} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MT L=1 W=400.0 nf=80 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=vss}
T {tail, 80 units: 0.30 mA; Vds 0.28 V at tt, Vdsat 0.08 V, room under the pair at slow_cold} 2560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M3p L=1.5 W=144.0 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=vcmfb}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=d1p}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vdd}
T {first-stage load on the CMFB, W=144 L=1.5 (48 fingers): 156 uA, 4 x MC3, channel-length modulation matched to MC3; L=1.5 (not 2) and twice the first cut's W keep its Vsg low enough that the CM pair MC1 keeps 50 mV of vds - vdsat at ss and sf, 1.71 V, 85 C (design notes, sections 10 and 19)} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=M3n L=1.5 W=144.0 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 480 400 0 0 {name=l30 lab=vcmfb}
C {lab_pin.sym} 520 430 0 1 {name=l31 lab=d1n}
C {lab_pin.sym} 520 400 0 1 {name=l32 lab=vdd}
T {first-stage load, as M3p} 560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MSp L=4 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l33 lab=d1p}
C {lab_pin.sym} 980 400 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 1020 430 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l36 lab=vss}
T {start sink (F1), W=10 L=4: 4 uA, 2.5 % of the branch, always on; lets the CMFB leave the all-low state} 1060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MSn L=4 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l37 lab=d1n}
C {lab_pin.sym} 1480 400 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 1520 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l40 lab=vss}
T {start sink, as MSp} 1560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=M5p L=0.3 W=200 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l42 lab=d1p}
C {lab_pin.sym} 2020 430 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 2020 400 0 1 {name=l44 lab=vdd}
T {second stage, PMOS common source W=200 L=0.3: 0.38 mA at tt, gm 4.7 mS for the output pole} 2060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=M5n L=0.3 W=200 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2480 400 0 0 {name=l46 lab=d1n}
C {lab_pin.sym} 2520 430 0 1 {name=l47 lab=outn}
C {lab_pin.sym} 2520 400 0 1 {name=l48 lab=vdd}
T {second stage, as M5p} 2560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M6p L=1 W=460.0 nf=92 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l49 lab=outp}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l52 lab=vss}
T {class-A sink, 92 units: 0.38 mA at tt, 2x the peak load at slow_cold (F6)} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=M6n L=1 W=460.0 nf=92 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l53 lab=outn}
C {lab_pin.sym} 480 800 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 520 830 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 520 800 0 1 {name=l56 lab=vss}
T {class-A sink, as M6p} 560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 800 0 0 {name=RZp W=5 L=5.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 770 0 1 {name=l57 lab=d1p}
C {lab_pin.sym} 1000 830 0 1 {name=l58 lab=zp}
C {lab_pin.sym} 980 800 0 0 {name=l59 lab=vss}
T {nulling resistor W=5 L=5.78, 458 ohm, about 2/gm2: LHP zero above the crossover. W off the kit's fixed 5.73 (a noiseless model when extracted), L for the same 458 ohm} 1060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=CCp model=cap_mim_m3_1 W=29 L=25 MF=6 spiceprefix=X}
C {lab_pin.sym} 1500 770 0 1 {name=l60 lab=zp}
C {lab_pin.sym} 1500 830 0 1 {name=l61 lab=outp}
T {Miller Cc, 6 MIM units of 29 x 25 um, 8.8 pF: GBW gm1/(2 pi Cc) about 60 MHz at tt} 1560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 800 0 0 {name=RZn W=5 L=5.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 770 0 1 {name=l62 lab=d1n}
C {lab_pin.sym} 2000 830 0 1 {name=l63 lab=zn}
C {lab_pin.sym} 1980 800 0 0 {name=l64 lab=vss}
T {nulling resistor, as RZp} 2060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 800 0 0 {name=CCn model=cap_mim_m3_1 W=29 L=25 MF=6 spiceprefix=X}
C {lab_pin.sym} 2500 770 0 1 {name=l65 lab=zn}
C {lab_pin.sym} 2500 830 0 1 {name=l66 lab=outn}
T {Miller Cc, as CCp} 2560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RCMp1 W=0.75 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 1 {name=l67 lab=outp}
C {lab_pin.sym} 0 1230 0 1 {name=l68 lab=cmp1}
C {lab_pin.sym} -20 1200 0 0 {name=l69 lab=vss}
T {CM sense, four units of W=0.75 L=22 in series (RCMp1..4), 40 k: 7 percent of the heaviest load. W off the kit's fixed 0.69 (a noiseless model when extracted), L for the same 40 k with four heads; units for the drawn row} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1200 0 0 {name=CCMp model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l70 lab=cms}
C {lab_pin.sym} 500 1230 0 1 {name=l71 lab=outp}
T {0.52 pF MIM across RCMp: cancels the sense pole at the error pair's gate} 560 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1200 0 0 {name=RCMn1 W=0.75 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1170 0 1 {name=l72 lab=outn}
C {lab_pin.sym} 1000 1230 0 1 {name=l73 lab=cmn1}
C {lab_pin.sym} 980 1200 0 0 {name=l74 lab=vss}
T {CM sense, RCMn1..4 as RCMp1..4} 1060 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=CCMn model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=l75 lab=cms}
C {lab_pin.sym} 1500 1230 0 1 {name=l76 lab=outn}
T {across RCMn} 1560 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MC1 L=1 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l77 lab=vcmfb}
C {lab_pin.sym} 1980 1200 0 0 {name=l78 lab=cms}
C {lab_pin.sym} 2020 1230 0 1 {name=l79 lab=sc1}
C {lab_pin.sym} 2020 1200 0 1 {name=l80 lab=vss}
T {CM error pair, sense side, W=40 L=1: 39 uA} 2060 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1200 0 0 {name=MC2 L=1 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 1 {name=l81 lab=dc2}
C {lab_pin.sym} 2480 1200 0 0 {name=l82 lab=vocm}
C {lab_pin.sym} 2520 1230 0 1 {name=l83 lab=sc2}
C {lab_pin.sym} 2520 1200 0 1 {name=l84 lab=vss}
T {CM error pair, reference side at vocm} 2560 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=RDC W=1.5 L=17.73 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 1 {name=l85 lab=sc1}
C {lab_pin.sym} 0 1630 0 1 {name=l86 lab=sc2}
C {lab_pin.sym} -20 1600 0 0 {name=l87 lab=vss}
T {CM pair degeneration W=1.5 L=17.73, 4.1 k: CM loop transconductance quartered, CM crossover under the vcmfb pole. W off the kit's fixed 1.41 (a noiseless model when extracted), L for the same 4.1 k} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1600 0 0 {name=MTC1 L=1 W=52.5 nf=21 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l88 lab=sc1}
C {lab_pin.sym} 480 1600 0 0 {name=l89 lab=vbn}
C {lab_pin.sym} 520 1630 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 520 1600 0 1 {name=l91 lab=vss}
T {CM pair tail, sense half: 21 half-units, 38 uA, set so the CM pair balances at VOCM} 560 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MTC2 L=1 W=52.5 nf=21 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l92 lab=sc2}
C {lab_pin.sym} 980 1600 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} 1020 1630 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1020 1600 0 1 {name=l95 lab=vss}
T {CM pair tail, reference half, as MTC1} 1060 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1600 0 0 {name=MC3 L=1.5 W=36.0 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1480 1600 0 0 {name=l97 lab=vcmfb}
C {lab_pin.sym} 1520 1630 0 1 {name=l98 lab=vcmfb}
C {lab_pin.sym} 1520 1600 0 1 {name=l99 lab=vdd}
T {CMFB diode W=36 L=1.5 (12 fingers), 39 uA: mirrors x4 into M3p and M3n; its Vsg sets the CM pair MC1 drain, so L=1.5 and W=36 (from 18) for headroom at 1.71 V: MC1's margin 44 mV to 170 mV at ss, passives low, 1.71 V, 85 C} 1560 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MC4 L=1.5 W=36.0 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1980 1600 0 0 {name=l101 lab=dc2}
C {lab_pin.sym} 2020 1630 0 1 {name=l102 lab=dc2}
C {lab_pin.sym} 2020 1600 0 1 {name=l103 lab=vdd}
T {reference-side diode, as MC3} 2060 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2000 0 0 {name=RCMp2 W=0.75 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1970 0 1 {name=l200 lab=cmp1}
C {lab_pin.sym} 0 2030 0 1 {name=l201 lab=cmp2}
C {lab_pin.sym} -20 2000 0 0 {name=l202 lab=vss}
T {CM sense unit, as RCMp1} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 2000 0 0 {name=RCMp3 W=0.75 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1970 0 1 {name=l203 lab=cmp2}
C {lab_pin.sym} 500 2030 0 1 {name=l204 lab=cmp3}
C {lab_pin.sym} 480 2000 0 0 {name=l205 lab=vss}
T {as RCMp1} 560 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2000 0 0 {name=RCMp4 W=0.75 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1970 0 1 {name=l206 lab=cmp3}
C {lab_pin.sym} 1000 2030 0 1 {name=l207 lab=cms}
C {lab_pin.sym} 980 2000 0 0 {name=l208 lab=vss}
T {as RCMp1} 1060 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 2000 0 0 {name=RCMn2 W=0.75 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1970 0 1 {name=l209 lab=cmn1}
C {lab_pin.sym} 1500 2030 0 1 {name=l210 lab=cmn2}
C {lab_pin.sym} 1480 2000 0 0 {name=l211 lab=vss}
T {as RCMp1} 1560 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2000 0 0 {name=RCMn3 W=0.75 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1970 0 1 {name=l212 lab=cmn2}
C {lab_pin.sym} 2000 2030 0 1 {name=l213 lab=cmn3}
C {lab_pin.sym} 1980 2000 0 0 {name=l214 lab=vss}
T {as RCMp1} 2060 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 2000 0 0 {name=RCMn4 W=0.75 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 1970 0 1 {name=l215 lab=cmn3}
C {lab_pin.sym} 2500 2030 0 1 {name=l216 lab=cms}
C {lab_pin.sym} 2480 2000 0 0 {name=l217 lab=vss}
T {as RCMp1} 2560 2040 0 0 0.2 0.2 {}
