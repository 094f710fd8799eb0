v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=inp}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 -720 0 0 {name=p3 lab=sum_p}
C {iopin.sym} -600 -680 0 0 {name=p4 lab=sum_n}
C {iopin.sym} -600 -640 0 0 {name=p5 lab=oa_p}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=oa_n}
C {iopin.sym} -600 -560 0 0 {name=p7 lab=vss}
C {iopin.sym} -600 -520 0 0 {name=p8 lab=r2p1}
C {iopin.sym} -600 -480 0 0 {name=p9 lab=r2p2}
C {iopin.sym} -600 -440 0 0 {name=p10 lab=r2p3}
C {iopin.sym} -600 -400 0 0 {name=p11 lab=r2p4}
C {iopin.sym} -600 -360 0 0 {name=p12 lab=r2n1}
C {iopin.sym} -600 -320 0 0 {name=p13 lab=r2n2}
C {iopin.sym} -600 -280 0 0 {name=p14 lab=r2n3}
C {iopin.sym} -600 -240 0 0 {name=p15 lab=r2n4}
T {olf_lna_fb: the LNA's feedback network, both sides, drawn as layout/olf_lna_fb.tcl.
Gain from the line's EMF R2/(R1 + 50 ohm) = 4.25 x 503 / 553 = 3.87 at tt; the ratio is a count of
one unit, so both resistors and both sides track. R2's taps (r2p1..r2p4, r2n1..r2n4) are ports so that
LVS matches the series order (design review G3); they stay open until the gain step (F5).
No estimated wire loads: the cell is drawn, and its extraction carries them.} -400 -820 0 0 0.25 0.25 {}
T {The unit: res_high_po W=5.7 L=7.55, 503.0 ohm at tt and 27 C (kit formula: head 345.8/(W+0.155)
+ body 325 (L+0.247)/(W-0.001), body TC +0.514e-3/K from 30 C); the former 5.73 x 7.6 gave 503.2.
W=5.7 is off the kit's fixed widths (0.35 ... 5.73), so Magic extracts the generic model, which
makes noise in ngspice (design review G4). Every unit is its own instance (no m=).} -400 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1P W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=sum_p}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {R1 a side: one unit. With the source's 50 ohm it sets the gain's 553 ohm,
and keeps the resistors' noise near 4.7 nV (design review F2)} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R2P1 W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 1 {name=l4 lab=r2p1}
C {lab_pin.sym} 500 30 0 1 {name=l5 lab=sum_p}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=vss}
T {R2 series unit 1; tap r2p1 after it
(the gain step's switches sit at
the summing-node end, F5)} 440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R2P2 W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l7 lab=r2p2}
C {lab_pin.sym} 800 30 0 1 {name=l8 lab=r2p1}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=vss}
T {R2 series unit 2; tap r2p2 after it} 740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=R2P3 W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l10 lab=r2p3}
C {lab_pin.sym} 1100 30 0 1 {name=l11 lab=r2p2}
C {lab_pin.sym} 1080 0 0 0 {name=l12 lab=vss}
T {R2 series unit 3; tap r2p3 after it} 1040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R2P4 W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l13 lab=r2p4}
C {lab_pin.sym} 1400 30 0 1 {name=l14 lab=r2p3}
C {lab_pin.sym} 1380 0 0 0 {name=l15 lab=vss}
T {R2 series unit 4; tap r2p4 after it} 1340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R2P5 W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l16 lab=oa_n}
C {lab_pin.sym} 1800 30 0 1 {name=l17 lab=r2p4}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=vss}
T {R2's last quarter unit: 4 units in parallel.
4 + 0.25 = 4.25 units gave 12.05 dB at tt
(4.2 units 11.94; design notes, item 2)} 1740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R2P6 W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 lab=oa_n}
C {lab_pin.sym} 2100 30 0 1 {name=l20 lab=r2p4}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=vss}
T {parallel unit, as R2P5} 2040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=R2P7 W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 1 {name=l22 lab=oa_n}
C {lab_pin.sym} 2400 30 0 1 {name=l23 lab=r2p4}
C {lab_pin.sym} 2380 0 0 0 {name=l24 lab=vss}
T {parallel unit, as R2P5} 2340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 0 0 0 {name=R2P8 W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -30 0 1 {name=l25 lab=oa_n}
C {lab_pin.sym} 2700 30 0 1 {name=l26 lab=r2p4}
C {lab_pin.sym} 2680 0 0 0 {name=l27 lab=vss}
T {parallel unit, as R2P5} 2640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R1N W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l28 lab=sum_n}
C {lab_pin.sym} 0 430 0 1 {name=l29 lab=inn}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=vss}
T {R1, as R1P} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 400 0 0 {name=R2N1 W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 370 0 1 {name=l31 lab=r2n1}
C {lab_pin.sym} 500 430 0 1 {name=l32 lab=sum_n}
C {lab_pin.sym} 480 400 0 0 {name=l33 lab=vss}
T {R2 series unit 1; tap r2n1 after it
(the gain step's switches sit at
the summing-node end, F5)} 440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=R2N2 W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 1 {name=l34 lab=r2n2}
C {lab_pin.sym} 800 430 0 1 {name=l35 lab=r2n1}
C {lab_pin.sym} 780 400 0 0 {name=l36 lab=vss}
T {R2 series unit 2; tap r2n2 after it} 740 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 400 0 0 {name=R2N3 W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 370 0 1 {name=l37 lab=r2n3}
C {lab_pin.sym} 1100 430 0 1 {name=l38 lab=r2n2}
C {lab_pin.sym} 1080 400 0 0 {name=l39 lab=vss}
T {R2 series unit 3; tap r2n3 after it} 1040 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=R2N4 W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 370 0 1 {name=l40 lab=r2n4}
C {lab_pin.sym} 1400 430 0 1 {name=l41 lab=r2n3}
C {lab_pin.sym} 1380 400 0 0 {name=l42 lab=vss}
T {R2 series unit 4; tap r2n4 after it} 1340 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 400 0 0 {name=R2N5 W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 370 0 1 {name=l43 lab=oa_p}
C {lab_pin.sym} 1800 430 0 1 {name=l44 lab=r2n4}
C {lab_pin.sym} 1780 400 0 0 {name=l45 lab=vss}
T {R2's last quarter unit: 4 units in parallel.
4 + 0.25 = 4.25 units gave 12.05 dB at tt
(4.2 units 11.94; design notes, item 2)} 1740 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 400 0 0 {name=R2N6 W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 370 0 1 {name=l46 lab=oa_p}
C {lab_pin.sym} 2100 430 0 1 {name=l47 lab=r2n4}
C {lab_pin.sym} 2080 400 0 0 {name=l48 lab=vss}
T {parallel unit, as R2N5} 2040 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 400 0 0 {name=R2N7 W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 370 0 1 {name=l49 lab=oa_p}
C {lab_pin.sym} 2400 430 0 1 {name=l50 lab=r2n4}
C {lab_pin.sym} 2380 400 0 0 {name=l51 lab=vss}
T {parallel unit, as R2N5} 2340 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 400 0 0 {name=R2N8 W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 370 0 1 {name=l52 lab=oa_p}
C {lab_pin.sym} 2700 430 0 1 {name=l53 lab=r2n4}
C {lab_pin.sym} 2680 400 0 0 {name=l54 lab=vss}
T {parallel unit, as R2N5} 2640 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RDL W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 0 830 0 1 {name=l56 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l57 lab=vss}
T {edge dummy at the row's left end:
both ends on vss, so the end units
see the same neighbours as the rest} -60 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 800 0 0 {name=RDR W=5.7 L=7.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 770 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 500 830 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 480 800 0 0 {name=l60 lab=vss}
T {edge dummy at the right end, as RDL} 440 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CFP1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l61 lab=sum_p}
C {lab_pin.sym} 0 1230 0 1 {name=l62 lab=oa_n}
T {Cf unit, MIM 20 x 20 um, 0.81 pF; 10 a side (8.1 pF)
across R2. Was 5 a side (4.06 pF), R2 Cf about R1 Cin, which
cancels the OTA's input pole at the summing node with the
line in place (design review F8) but, with the line
unplugged, leaves the feedback factor's doublet (pole
1/(2 pi R2 (Cf + Cin)), zero 1/(2 pi R2 Cf) at 18 MHz)
just under the loop's crossover: 44 deg at the crossings.
Doubled, the zero falls to 9 MHz, under the crossover:
63.8 deg worst open, 90 with the line (design review H1).
Top plate (first) on the summing node, so the bottom
plate's substrate capacitance loads the OTA's output} -60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1200 0 0 {name=CFP2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 1 {name=l63 lab=sum_p}
C {lab_pin.sym} 300 1230 0 1 {name=l64 lab=oa_n}
T {Cf unit, as CFP1} 240 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=CFP3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=l65 lab=sum_p}
C {lab_pin.sym} 600 1230 0 1 {name=l66 lab=oa_n}
T {Cf unit, as CFP1} 540 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1200 0 0 {name=CFP4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 1 {name=l67 lab=sum_p}
C {lab_pin.sym} 900 1230 0 1 {name=l68 lab=oa_n}
T {Cf unit, as CFP1} 840 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CFP5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l69 lab=sum_p}
C {lab_pin.sym} 1200 1230 0 1 {name=l70 lab=oa_n}
T {Cf unit, as CFP1} 1140 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CFN1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l71 lab=sum_n}
C {lab_pin.sym} 0 1630 0 1 {name=l72 lab=oa_p}
T {Cf unit, as CFP1} -60 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1600 0 0 {name=CFN2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1570 0 1 {name=l73 lab=sum_n}
C {lab_pin.sym} 300 1630 0 1 {name=l74 lab=oa_p}
T {Cf unit, as CFP1} 240 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1600 0 0 {name=CFN3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 1 {name=l75 lab=sum_n}
C {lab_pin.sym} 600 1630 0 1 {name=l76 lab=oa_p}
T {Cf unit, as CFP1} 540 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1600 0 0 {name=CFN4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1570 0 1 {name=l77 lab=sum_n}
C {lab_pin.sym} 900 1630 0 1 {name=l78 lab=oa_p}
T {Cf unit, as CFP1} 840 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1600 0 0 {name=CFN5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 1 {name=l79 lab=sum_n}
C {lab_pin.sym} 1200 1630 0 1 {name=l80 lab=oa_p}
T {Cf unit, as CFP1} 1140 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=CFP6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=l81 lab=sum_p}
C {lab_pin.sym} 1500 1230 0 1 {name=l82 lab=oa_n}
T {Cf unit, as CFP1} 1440 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1200 0 0 {name=CFP7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 1 {name=l83 lab=sum_p}
C {lab_pin.sym} 1800 1230 0 1 {name=l84 lab=oa_n}
T {Cf unit, as CFP1} 1740 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1200 0 0 {name=CFP8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l85 lab=sum_p}
C {lab_pin.sym} 2100 1230 0 1 {name=l86 lab=oa_n}
T {Cf unit, as CFP1} 2040 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1200 0 0 {name=CFP9 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 1 {name=l87 lab=sum_p}
C {lab_pin.sym} 2400 1230 0 1 {name=l88 lab=oa_n}
T {Cf unit, as CFP1} 2340 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1200 0 0 {name=CFP10 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 1170 0 1 {name=l89 lab=sum_p}
C {lab_pin.sym} 2700 1230 0 1 {name=l90 lab=oa_n}
T {Cf unit, as CFP1} 2640 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1600 0 0 {name=CFN6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 1 {name=l91 lab=sum_n}
C {lab_pin.sym} 1500 1630 0 1 {name=l92 lab=oa_p}
T {Cf unit, as CFP1} 1440 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1600 0 0 {name=CFN7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 1 {name=l93 lab=sum_n}
C {lab_pin.sym} 1800 1630 0 1 {name=l94 lab=oa_p}
T {Cf unit, as CFP1} 1740 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1600 0 0 {name=CFN8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 1 {name=l95 lab=sum_n}
C {lab_pin.sym} 2100 1630 0 1 {name=l96 lab=oa_p}
T {Cf unit, as CFP1} 2040 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1600 0 0 {name=CFN9 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 1 {name=l97 lab=sum_n}
C {lab_pin.sym} 2400 1630 0 1 {name=l98 lab=oa_p}
T {Cf unit, as CFP1} 2340 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1600 0 0 {name=CFN10 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 1570 0 1 {name=l99 lab=sum_n}
C {lab_pin.sym} 2700 1630 0 1 {name=l100 lab=oa_p}
T {Cf unit, as CFP1} 2640 1645 0 0 0.2 0.2 {}
