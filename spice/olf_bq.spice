* olf_bq: single-amplifier multiple-feedback lowpass biquad, unity DC gain, f-3dB 1.42 MHz at tt, Q 0.65.
* A side: R1 from the input to the middle node m, R2 from the output to m (R1 = R2: 0 dB DC), R3 from m
* to the summing node, C2 from the output to the summing node; C1 is one differential MIM between ma and mb
* (49.3 pF differential = Cm = 98.6 pF a side to the virtual ground, half the area of two caps to ground).
*   w0 = 1/sqrt(R2 R3 Cm C2),  Q = sqrt(R2 R3 Cm C2) / (C2 (R2 + R3 + R2 R3/R1)).
* Every resistor is one unit res_high_po W=1.41 L=3.137, 1.00 k at tt (kit model, tt run); R1 = R2 = 4 units,
* R3 = 1 unit a side; C2 = 26.0 pF a side: f0 1.57 MHz and Q 0.65 with an ideal amplifier, f-3dB 1.43 MHz.
* On the transistor OTA at tt the ac bench gives 1.425 MHz, 0.5 % under the ideal amplifier's value (the
* loop crosses over at 35 MHz), inside the tt window of 1.37 .. 1.47 MHz (design review F9).
* The small R3 keeps the summing node's impedance low against the OTA's input pole, and R1 = R2 = 4 k
* load the equalizer's output lightly.
* Inverting inside: inp reaches the OTA's inn side (ma, sum_n), the OTA's outp (oa_p) feeds back to it;
* the block's outputs are crossed (outp = oa_n), so the block is non-inverting port to port.
* The OTA cell olf_ota_flt comes from build/xschem/olf_ota_flt.spice (netlisted by make); the bench includes it.

.subckt olf_bq_fb inp inn sum_p sum_n oa_p oa_n vss
* side a: inp -> R1 -> ma; oa_p -> R2 -> ma; ma -> R3 -> sum_n; C2 from oa_p to sum_n
* R1a: 4 units in series, R1 = R2: unity DC gain
XR1a_1 inp r1a_1 vss sky130_fd_pr__res_high_po W=1.41 L=3.137
XR1a_2 r1a_1 r1a_2 vss sky130_fd_pr__res_high_po W=1.41 L=3.137
XR1a_3 r1a_2 r1a_3 vss sky130_fd_pr__res_high_po W=1.41 L=3.137
XR1a_4 r1a_3 ma vss sky130_fd_pr__res_high_po W=1.41 L=3.137
* R2a: 4 units in series, R2
XR2a_1 oa_p r2a_1 vss sky130_fd_pr__res_high_po W=1.41 L=3.137
XR2a_2 r2a_1 r2a_2 vss sky130_fd_pr__res_high_po W=1.41 L=3.137
XR2a_3 r2a_2 r2a_3 vss sky130_fd_pr__res_high_po W=1.41 L=3.137
XR2a_4 r2a_3 ma vss sky130_fd_pr__res_high_po W=1.41 L=3.137
* R3a: 1 unit, R3: sets w0 with C1 and C2
XR3a_1 ma sum_n vss sky130_fd_pr__res_high_po W=1.41 L=3.137
* C2a: 16 units of 30 x 26.8 um, 25.99 pF at tt; C2: with C1 sets Q = 0.65; bottom plate on the output
XC2a sum_n oa_p sky130_fd_pr__cap_mim_m3_1 W=30 L=26.8 mult=16 m=16
* side b: the mirror image
* R1b: 4 units in series, R1
XR1b_1 inn r1b_1 vss sky130_fd_pr__res_high_po W=1.41 L=3.137
XR1b_2 r1b_1 r1b_2 vss sky130_fd_pr__res_high_po W=1.41 L=3.137
XR1b_3 r1b_2 r1b_3 vss sky130_fd_pr__res_high_po W=1.41 L=3.137
XR1b_4 r1b_3 mb vss sky130_fd_pr__res_high_po W=1.41 L=3.137
* R2b: 4 units in series, R2
XR2b_1 oa_n r2b_1 vss sky130_fd_pr__res_high_po W=1.41 L=3.137
XR2b_2 r2b_1 r2b_2 vss sky130_fd_pr__res_high_po W=1.41 L=3.137
XR2b_3 r2b_2 r2b_3 vss sky130_fd_pr__res_high_po W=1.41 L=3.137
XR2b_4 r2b_3 mb vss sky130_fd_pr__res_high_po W=1.41 L=3.137
* R3b: 1 unit, R3
XR3b_1 mb sum_p vss sky130_fd_pr__res_high_po W=1.41 L=3.137
* C2b: 16 units of 30 x 26.8 um, 25.99 pF at tt; C2
XC2b sum_p oa_n sky130_fd_pr__cap_mim_m3_1 W=30 L=26.8 mult=16 m=16
* C1: 30 units of 30 x 27.11 um, 49.29 pF at tt; C1, one differential MIM between the middle nodes: half the area of two caps to ground
XC1 ma mb sky130_fd_pr__cap_mim_m3_1 W=30 L=27.11 mult=30 m=30
.ends olf_bq_fb

.subckt olf_bq inp inn outp outn vocm ibias vdd vss
* the OTA's outp is the block's outn and its outn the block's outp (crossed: non-inverting port to port)
Xota sum_p sum_n outn outp vocm ibias vdd vss olf_ota_flt
Xfb inp inn sum_p sum_n outn outp vss olf_bq_fb
.ends olf_bq
