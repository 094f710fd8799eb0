* olf_bq: single-amplifier multiple-feedback lowpass biquad, unity DC gain, f-3dB 1.43 MHz at tt, Q 0.65.
* A side: R1 from the input to the middle node m, R2 from the output to m (R1 = R2: 0 dB DC), R3 from m
* to the summing node, C2 from the output to the summing node; C1 is one differential MIM between ma and mb
* (48.7 pF differential = Cm = 97.5 pF a side to the virtual ground, half the area of two caps to ground).
*   w0 = 1/sqrt(R2 R3 Cm C2),  Q = sqrt(R2 R3 Cm C2) / (C2 (R2 + R3 + R2 R3/R1)).
* Every resistor is made of one unit, olf_bq_ru: 10 short res_high_po segments W=5.73 L=0.5 in series,
* 1.011 k at tt and 27 C (kit model, tt run); R1 = R2 = 4 units, R3 = 1 unit a side; C2 = 25.7 pF a side:
* f0 about 1.57 MHz and Q 0.65 with an ideal amplifier.
* Why the short segments: the corner must hold 1.1 to 1.9 MHz (1.727:1) over every crossing of process,
* passives, supply and temperature. In the kit's model a res_high_po is a head (both contacts, one
* element, 345.8 ohm um / (w + 0.156), +-12.5 % over the res corners, no temperature coefficient) and
* a body (325 ohm/sq, +13.8/-14.8 %, +0.514e-3/K, tnom 30 C). At L = 0.5 (the kit's least length) the
* head carries 58 % of the segment, so the unit drifts 2.6 % from -40 to 85 C (the former single unit,
* W=1.41 L=3.137, 22 % head: 4.9 %). The widest fixed width (5.73) also takes the poly CD that the kit
* moves with the MOS corner (+-5.5 nm) down to +-0.2 % (+-0.8 % at W=1.41): that was the ss/ff
* difference at equal passives. Over the crossings (res low, ss, -40 C to res high, ff, 85 C) the unit
* spreads 1.346:1 (the former 1.411:1), and with the MIM's +12.2/-11.6 % (area and edge) the RC product
* 1.708:1 against the window's 1.727:1; the OTA adds 0.4 %. C1 and C2 (scaled by 0.989, then their
* lengths by 1.00075 for the drawn filter OTA's extraction) centre the extremes on the window's
* geometric centre, 1.446 MHz: the ac bench on the four drawn leaves' extractions gives 1.1037 MHz
* (fast_highrc) to 1.8932 MHz (slow_lowrc) and 1.4263 MHz at tt (signoff sim ac, 2026-12-25). The
* margin is 0.34 % and 0.36 % at the two ends: little is left for any further spread.
* The small R3 keeps the summing node's impedance low against the OTA's input pole, and R1 = R2 = 4 k
* load the equalizer's output lightly.
* Inverting inside: inp reaches the OTA's inn side (ma, sum_n), the OTA's outp (oa_p) feeds back to it;
* the block's outputs are crossed (outp = oa_n), so the block is non-inverting port to port.
* The OTA cell olf_ota_flt comes from build/xschem/olf_ota_flt.spice (netlisted by make); the bench includes it.

.subckt olf_bq_ru r0 r1 b
* one resistor unit of the biquad: 10 segments W=5.73 L=0.5 in series, 101 ohm each at tt (58 % head)
XR1 r0 s1 b sky130_fd_pr__res_high_po W=5.73 L=0.5
XR2 s1 s2 b sky130_fd_pr__res_high_po W=5.73 L=0.5
XR3 s2 s3 b sky130_fd_pr__res_high_po W=5.73 L=0.5
XR4 s3 s4 b sky130_fd_pr__res_high_po W=5.73 L=0.5
XR5 s4 s5 b sky130_fd_pr__res_high_po W=5.73 L=0.5
XR6 s5 s6 b sky130_fd_pr__res_high_po W=5.73 L=0.5
XR7 s6 s7 b sky130_fd_pr__res_high_po W=5.73 L=0.5
XR8 s7 s8 b sky130_fd_pr__res_high_po W=5.73 L=0.5
XR9 s8 s9 b sky130_fd_pr__res_high_po W=5.73 L=0.5
XR10 s9 r1 b sky130_fd_pr__res_high_po W=5.73 L=0.5
.ends olf_bq_ru

.subckt olf_bq_fb inp inn sum_p sum_n oa_p oa_n vss
* side a: inp -> R1 -> ma; oa_p -> R2 -> ma; ma -> R3 -> sum_n; C2 from oa_p to sum_n
* R1a: 4 units in series, R1 = R2: unity DC gain
XR1a_1 inp r1a_1 vss olf_bq_ru
XR1a_2 r1a_1 r1a_2 vss olf_bq_ru
XR1a_3 r1a_2 r1a_3 vss olf_bq_ru
XR1a_4 r1a_3 ma vss olf_bq_ru
* R2a: 4 units in series, R2
XR2a_1 oa_p r2a_1 vss olf_bq_ru
XR2a_2 r2a_1 r2a_2 vss olf_bq_ru
XR2a_3 r2a_2 r2a_3 vss olf_bq_ru
XR2a_4 r2a_3 ma vss olf_bq_ru
* R3a: 1 unit, R3: sets w0 with C1 and C2
XR3a_1 ma sum_n vss olf_bq_ru
* C2a: 16 units of 30 x 26.52 um, 25.72 pF at tt; C2: with C1 sets Q = 0.65, and with C1 centres the corner; bottom plate on the output
XC2a sum_n oa_p sky130_fd_pr__cap_mim_m3_1 W=30 L=26.52 mult=16 m=16
* side b: the mirror image
* R1b: 4 units in series, R1 = R2: unity DC gain
XR1b_1 inn r1b_1 vss olf_bq_ru
XR1b_2 r1b_1 r1b_2 vss olf_bq_ru
XR1b_3 r1b_2 r1b_3 vss olf_bq_ru
XR1b_4 r1b_3 mb vss olf_bq_ru
* R2b: 4 units in series, R2
XR2b_1 oa_n r2b_1 vss olf_bq_ru
XR2b_2 r2b_1 r2b_2 vss olf_bq_ru
XR2b_3 r2b_2 r2b_3 vss olf_bq_ru
XR2b_4 r2b_3 mb vss olf_bq_ru
* R3b: 1 unit, R3: sets w0 with C1 and C2
XR3b_1 mb sum_p vss olf_bq_ru
* C2b: 16 units of 30 x 26.52 um, 25.72 pF at tt; C2
XC2b sum_p oa_n sky130_fd_pr__cap_mim_m3_1 W=30 L=26.52 mult=16 m=16
* C1: 30 units of 30 x 26.83 um, 48.81 pF at tt; C1, one differential MIM between the middle nodes: half the area of two caps to ground
XC1 ma mb sky130_fd_pr__cap_mim_m3_1 W=30 L=26.83 mult=30 m=30
.ends olf_bq_fb

.subckt olf_bq inp inn outp outn vocm ibias vdd vss
* the OTA's outp is the block's outn and its outn the block's outp (crossed: non-inverting port to port)
Xota sum_p sum_n outn outp vocm ibias vdd vss olf_ota_flt
Xfb inp inn sum_p sum_n outn outp vss olf_bq_fb
.ends olf_bq
