v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vocm}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=ibias}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vss}
T {olf_ota_lna: two-stage Miller fully differential OTA of the OleLineFront LNA. Ports inp inn outp outn vocm ibias vdd vss; v(outp)-v(outn) = +A (v(inp)-v(inn)).} -600 -480 0 0 0.2 0.2 {}
T {Sizes and operating points in the notes are at tt in the chain (ibias 10 uA), from an .op of the whole chain, 2026-12-25.} -600 -520 0 0 0.2 0.2 {}
T {Drawn: layout/olf_ota_lna.tcl. So the estimated wire loads (Cw_*) are gone (they would fail LVS and double the extracted capacitance), finger counts are the drawn ones, and every res_high_po unit has a width off the kit's fixed ones (0.35 0.69 1.41 2.85 5.73), which Magic would name by a noiseless fixed-width model (design review G4).} -600 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 L=1 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {ibias diode, W=12 L=1 (3 fingers): takes the bias's 10 uA. Three times the first cut's W=4, whose Vsg of 1.33 V at ss, passives low, 1.71 V, 85 C left the bias's LNA output leg 40 mV out of saturation; now +118 mV there (bench headroom; design notes, section 19)} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP1 L=1 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {1:1 copy of MP0 (W=12, 3 fingers): 10 uA into MN0} 440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN0 L=1 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {NMOS reference diode W=10 L=1, 10 uA: Vgs 0.66 V, Vdsat 0.09 V; every NMOS sink here is a multiple of it} 940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MT L=1 W=450.0 nf=90 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
T {tail, 45 x MN0: 0.43 mA; Vds 0.32 V at tt, Vdsat 0.09 V, room under the pair at slow_cold; drawn as two halves of 45 fingers either side of MN0} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MS1 L=1 W=5.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=x1p}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=vss}
T {start sink (F1), 0.5 x MN0: 5 uA, 2.3 % of the 221 uA branch, always on; lets the CMFB leave the all-low state} 1940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MS2 L=1 W=5.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l21 lab=x1n}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=vss}
T {start sink, as MS1} 2440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1a L=1 W=1000 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=x1p}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vss}
T {input pair, inp side, quarter a of 4 x W=1000 L=1 (ABBA over BAAB in the drawn cell); nf=50 as drawn: two units of 25 fingers of 20 um, one above the other, so that every n-diffusion is within 15 um of a tap (LU.2): 216 uA a side in weak inversion, gm 5.2 mS a side, white vn about 1.5 nV; 4000 um2 a side for flicker; Cin about 16 pF a side. Kept at this size for the line-open loop (design review H1): halved, the Miller zero cancelled the second pole and the OTA model's two-pole fit failed; Cf was doubled instead (design notes)} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M2a L=1 W=1000 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l29 lab=x1n}
C {lab_pin.sym} 1980 400 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 2020 430 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 2020 400 0 1 {name=l32 lab=vss}
T {input pair, inn side, quarter a: as M1a} 1940 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M1b L=1 W=1000 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l33 lab=x1p}
C {lab_pin.sym} 480 400 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 520 430 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 520 400 0 1 {name=l36 lab=vss}
T {input pair, inp side, quarter b} 440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=M2b L=1 W=1000 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l37 lab=x1n}
C {lab_pin.sym} 2480 400 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 2520 430 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 2520 400 0 1 {name=l40 lab=vss}
T {input pair, inn side, quarter b} 2440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M1c L=1 W=1000 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l41 lab=x1p}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 1020 430 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 1020 400 0 1 {name=l44 lab=vss}
T {input pair, inp side, quarter c} 940 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=M2c L=1 W=1000 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l45 lab=x1n}
C {lab_pin.sym} 2980 400 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 3020 430 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 3020 400 0 1 {name=l48 lab=vss}
T {input pair, inn side, quarter c} 2940 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M1d L=1 W=1000 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l49 lab=x1p}
C {lab_pin.sym} 1480 400 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 1520 430 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 1520 400 0 1 {name=l52 lab=vss}
T {input pair, inp side, quarter d} 1440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 400 0 0 {name=M2d L=1 W=1000 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 370 0 1 {name=l53 lab=x1n}
C {lab_pin.sym} 3480 400 0 0 {name=l54 lab=inn}
C {lab_pin.sym} 3520 430 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 3520 400 0 1 {name=l56 lab=vss}
T {input pair, inn side, quarter d} 3440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M3 L=1 W=141 nf=23 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l58 lab=vcmfb}
C {lab_pin.sym} 20 830 0 1 {name=l59 lab=x1p}
C {lab_pin.sym} 20 800 0 1 {name=l60 lab=vdd}
T {first-stage load on the CMFB, W=141 L=1: 221 uA, Vdsat 0.2 V; 11.75 x MC3, so the pair balances at VOCM with the start sink; L=1 for channel-length modulation matched to MC3} -60 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=M4 L=1 W=141 nf=23 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 480 800 0 0 {name=l62 lab=vcmfb}
C {lab_pin.sym} 520 830 0 1 {name=l63 lab=x1n}
C {lab_pin.sym} 520 800 0 1 {name=l64 lab=vdd}
T {first-stage load, as M3} 440 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M8 L=0.18 W=240 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 980 800 0 0 {name=l66 lab=x1p}
C {lab_pin.sym} 1020 830 0 1 {name=l67 lab=outp}
C {lab_pin.sym} 1020 800 0 1 {name=l68 lab=vdd}
T {second stage, PMOS common source W=240 L=0.18: 0.56 mA at tt, gm 7.2 mS for the output pole; class A at 2x the peak load at slow_cold (F6); nf=24 as drawn, fingers of 10 um. L=0.18 (was 0.25): its Vsg, which sets the first stage outputs, falls by about 0.1 V (1.00 to 0.90 V at tt, 1.18 to 1.09 V at sf, 1.71 V, -40 C), so that the input pair keeps 0.33 V of vds (was 0.24) when the line common mode lifts its sources (design review H2)} 940 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=M9 L=0.18 W=240 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l70 lab=x1n}
C {lab_pin.sym} 1520 830 0 1 {name=l71 lab=outn}
C {lab_pin.sym} 1520 800 0 1 {name=l72 lab=vdd}
T {second stage, as M8} 1440 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M10 L=1 W=550.0 nf=110 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 1980 800 0 0 {name=l74 lab=nb}
C {lab_pin.sym} 2020 830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2020 800 0 1 {name=l76 lab=vss}
T {second-stage sink, 55 x MN0: 0.56 mA; drawn as two units of 55 fingers, crossed with M11's over two rows} 1940 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 800 0 0 {name=M11 L=1 W=550.0 nf=110 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 770 0 1 {name=l77 lab=outn}
C {lab_pin.sym} 2480 800 0 0 {name=l78 lab=nb}
C {lab_pin.sym} 2520 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2520 800 0 1 {name=l80 lab=vss}
T {second-stage sink, as M10} 2440 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RZP W=5 L=3.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 1 {name=l81 lab=x1p}
C {lab_pin.sym} 0 1230 0 1 {name=l82 lab=zp}
C {lab_pin.sym} -20 1200 0 0 {name=l83 lab=vss}
T {nulling resistor W=5 L=3.33, 299 ohm at tt (was W=5.73 L=4, 299 ohm: the width is off the kit's fixed 5.73 so that the extraction keeps the generic, noisy model), about 2/gm8: puts the Miller zero in the left half-plane} -60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1200 0 0 {name=RZN W=5 L=3.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1170 0 1 {name=l84 lab=x1n}
C {lab_pin.sym} 500 1230 0 1 {name=l85 lab=zn}
C {lab_pin.sym} 480 1200 0 0 {name=l86 lab=vss}
T {nulling resistor, as RZP} 440 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1200 0 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l87 lab=zp}
C {lab_pin.sym} 1000 1230 0 1 {name=l88 lab=outp}
T {Miller Cc, 6 MIM units of 30 x 30 um, 10.9 pF: GBW gm1/(2 pi Cc) about 75 MHz at tt, over 50 MHz at slow_cold} 940 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=l89 lab=zn}
C {lab_pin.sym} 1500 1230 0 1 {name=l90 lab=outn}
T {Miller Cc, as CCP} 1440 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1600 0 0 {name=CCMP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 1 {name=l97 lab=cms}
C {lab_pin.sym} 1000 1630 0 1 {name=l98 lab=outp}
T {0.21 pF MIM across RCMP: cancels the sense pole at the error pair's gate} 940 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1600 0 0 {name=CCMN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 1 {name=l99 lab=cms}
C {lab_pin.sym} 1500 1630 0 1 {name=l100 lab=outn}
T {across RCMN, as CCMP} 1440 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=MC1 L=1 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 1 {name=l101 lab=vcmfb}
C {lab_pin.sym} 1980 1600 0 0 {name=l102 lab=cms}
C {lab_pin.sym} 2020 1630 0 1 {name=l103 lab=sc1}
C {lab_pin.sym} 2020 1600 0 1 {name=l104 lab=vss}
T {CM error pair, sense side, W=20 L=1: 19 uA} 1940 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1600 0 0 {name=MC2 L=1 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1570 0 1 {name=l105 lab=cmr}
C {lab_pin.sym} 2480 1600 0 0 {name=l106 lab=vocm}
C {lab_pin.sym} 2520 1630 0 1 {name=l107 lab=sc2}
C {lab_pin.sym} 2520 1600 0 1 {name=l108 lab=vss}
T {CM error pair, VOCM side, as MC1} 2440 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2000 0 0 {name=RDEG1 W=0.75 L=12.76 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1970 0 1 {name=l109 lab=sc1}
C {lab_pin.sym} 0 2030 0 1 {name=l110 lab=sdeg}
C {lab_pin.sym} -20 2000 0 0 {name=l111 lab=vss}
T {CM pair degeneration sc1 to sc2, 12.0 k as 2 series units of W=0.75 L=12.76 (6.02 k each at tt), folded so in the drawn cell. Halved from 24 k: the CM error under mismatch fell from 33.8 to 18.5 mV worst of 40 samples (the degeneration turns the CMFB tails' and diode's mismatch into CM error); CM loop crossover 7.0 MHz at tt, margin 59.6 deg at its worst corner (4.6 k gave 51 deg: design notes)} -60 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 2000 0 0 {name=RDEG2 W=0.75 L=12.76 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 1970 0 1 {name=l150 lab=sdeg}
C {lab_pin.sym} 2500 2030 0 1 {name=l151 lab=sc2}
C {lab_pin.sym} 2480 2000 0 0 {name=l152 lab=vss}
T {CM pair degeneration, unit 2 of 2} 2440 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2000 0 0 {name=MCT1 L=1 W=20.0 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l112 lab=sc1}
C {lab_pin.sym} 480 2000 0 0 {name=l113 lab=nb}
C {lab_pin.sym} 520 2030 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 520 2000 0 1 {name=l115 lab=vss}
T {CM pair tail, sense half, 2 x MN0: 19 uA} 440 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2000 0 0 {name=MCT2 L=1 W=20.0 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 1 {name=l116 lab=sc2}
C {lab_pin.sym} 980 2000 0 0 {name=l117 lab=nb}
C {lab_pin.sym} 1020 2030 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1020 2000 0 1 {name=l119 lab=vss}
T {CM pair tail, VOCM half, as MCT1} 940 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2000 0 0 {name=MC3 L=1 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 1480 2000 0 0 {name=l121 lab=vcmfb}
C {lab_pin.sym} 1520 2030 0 1 {name=l122 lab=vcmfb}
C {lab_pin.sym} 1520 2000 0 1 {name=l123 lab=vdd}
T {CMFB diode W=12 L=1, 19 uA: mirrors 11.75 x into M3 and M4} 1440 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=MC4 L=1 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 1980 2000 0 0 {name=l125 lab=cmr}
C {lab_pin.sym} 2020 2030 0 1 {name=l126 lab=cmr}
C {lab_pin.sym} 2020 2000 0 1 {name=l127 lab=vdd}
T {VOCM-side diode, as MC3, so both halves of the pair see the same load} 1940 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=RCMP1 W=1.5 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2370 0 1 {name=l200 lab=outp}
C {lab_pin.sym} 0 2430 0 1 {name=l201 lab=cmp1}
C {lab_pin.sym} -20 2400 0 0 {name=l202 lab=vss}
T {CM sense outp to cms, 27.9 k as 4 series units of W=1.5 L=31 (6.97 k each at tt; the former single W=1.41 L=120 gave 27.91 k, these 27.89 k), folded in the drawn cell as here, interdigitated with RCMN (P N N P, P N N P): about a tenth of the output's other load (R2 and the equalizer's input)} -60 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 2400 0 0 {name=RCMP2 W=1.5 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 2370 0 1 {name=l203 lab=cmp1}
C {lab_pin.sym} 500 2430 0 1 {name=l204 lab=cmp2}
C {lab_pin.sym} 480 2400 0 0 {name=l205 lab=vss}
T {CM sense, unit 2 of 4} 440 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2400 0 0 {name=RCMP3 W=1.5 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2370 0 1 {name=l206 lab=cmp2}
C {lab_pin.sym} 1000 2430 0 1 {name=l207 lab=cmp3}
C {lab_pin.sym} 980 2400 0 0 {name=l208 lab=vss}
T {CM sense, unit 3 of 4} 940 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 2400 0 0 {name=RCMP4 W=1.5 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2370 0 1 {name=l209 lab=cmp3}
C {lab_pin.sym} 1500 2430 0 1 {name=l210 lab=cms}
C {lab_pin.sym} 1480 2400 0 0 {name=l211 lab=vss}
T {CM sense, unit 4 of 4} 1440 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2400 0 0 {name=RCMN1 W=1.5 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2370 0 1 {name=l212 lab=outn}
C {lab_pin.sym} 2000 2430 0 1 {name=l213 lab=cmn1}
C {lab_pin.sym} 1980 2400 0 0 {name=l214 lab=vss}
T {CM sense outn to cms, as RCMP1..4} 1940 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 2400 0 0 {name=RCMN2 W=1.5 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 2370 0 1 {name=l215 lab=cmn1}
C {lab_pin.sym} 2500 2430 0 1 {name=l216 lab=cmn2}
C {lab_pin.sym} 2480 2400 0 0 {name=l217 lab=vss}
T {CM sense, unit 2 of 4} 2440 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 2400 0 0 {name=RCMN3 W=1.5 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 2370 0 1 {name=l218 lab=cmn2}
C {lab_pin.sym} 3000 2430 0 1 {name=l219 lab=cmn3}
C {lab_pin.sym} 2980 2400 0 0 {name=l220 lab=vss}
T {CM sense, unit 3 of 4} 2940 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 2400 0 0 {name=RCMN4 W=1.5 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 2370 0 1 {name=l221 lab=cmn3}
C {lab_pin.sym} 3500 2430 0 1 {name=l222 lab=cms}
C {lab_pin.sym} 3480 2400 0 0 {name=l223 lab=vss}
T {CM sense, unit 4 of 4} 3440 2445 0 0 0.2 0.2 {}
