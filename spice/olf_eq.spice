* olf_eq: single-amplifier inverting active-RC shelf equalizer, 0 dB at low frequency, 6.2 dB at 1 MHz.
* Rin = Ra + Rb with Cb across Rb, Rf = Ra + Rb (0 dB LF), Rb = 1.556 Ra: zero 1/(2 pi Rb Cb) = 333 kHz,
* pole 1/(2 pi (Ra||Rb) Cb) = 851 kHz, plateau Rf/Ra = x2.556; Cf across Rf cancels the OTA input pole
* (Rf Cf = Ra Cin, F8), so the loop's beta stays about Ra/(Ra+Rf) = 0.28 at high frequency.
* Why this zero and plateau: the chain's gain at 100 kHz is the LNA's plus this block's lift there, and
* the lift follows the RC corner. With the former zero at 300 kHz and plateau x2.4 (design review F4)
* the lift ran 0.20 to 0.62 dB over the crossings and the chain's gain 11.72 to 12.42 dB, 0.08 dB under
* its 12.5 dB limit. The zero moved up to 333 kHz lowers the lift at tt from 0.37 to 0.30 dB and
* narrows its spread, centring the crossings' gain on 12 dB; the plateau raised from x2.4 to x2.556
* keeps the boost at 1 MHz at 6.2 dB.
* Every resistor is made of one unit res_high_po W=2.85 L=4.15 (616 ohm at tt and 27 C, kit model,
* tt run): Ra = 4.5 units (4 in series and 2 in parallel), Rb = 7 units, Rf = 11.5 units (11 in series
* and 2 in parallel) a side, 2.77 k, 4.31 k and 7.08 k: the ratios are unit counts.
* Inverting inside: inp reaches the OTA's inn (sum_n) and the OTA's outp (oa_p) feeds back to it; the
* block's outputs are crossed (outp = oa_n), so the block is non-inverting port to port.
* The OTA cell olf_ota_flt comes from build/xschem/olf_ota_flt.spice (netlisted by make); the bench includes it.

.subckt olf_eq_fb inp inn sum_p sum_n oa_p oa_n vss
* side a: inp -> Rb||Cb -> xa -> Ra -> sum_n; Rf||Cf from oa_p to sum_n
* Cb sits on the input side, with its bottom plate (c1) on the driven input: no plate parasitic on the summing node.
* RBa: 7 units in series, Rb = 1.556 Ra, 4.31 k
XRBa_1 inp rba_1 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRBa_2 rba_1 rba_2 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRBa_3 rba_2 rba_3 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRBa_4 rba_3 rba_4 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRBa_5 rba_4 rba_5 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRBa_6 rba_5 rba_6 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRBa_7 rba_6 xa vss sky130_fd_pr__res_high_po W=2.85 L=4.15
* CBa: 61 units of 30 x 30 um, 110.9 pF at tt; Cb across Rb: zero at 333 kHz (lift 0.30 dB at 100 kHz)
XCBa xa inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=61 m=61
* RAa: 4 units in series and 2 in parallel, Ra = 4.5 units, 2.77 k
XRAa_1 xa raa_1 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRAa_2 raa_1 raa_2 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRAa_3 raa_2 raa_3 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRAa_4 raa_3 raa_4 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRAa_5 raa_4 sum_n vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRAa_6 raa_4 sum_n vss sky130_fd_pr__res_high_po W=2.85 L=4.15
* RFa: 11 units in series and 2 in parallel, Rf = Ra + Rb = 11.5 units, 7.08 k: 0 dB at low frequency
XRFa_1 sum_n rfa_1 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFa_2 rfa_1 rfa_2 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFa_3 rfa_2 rfa_3 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFa_4 rfa_3 rfa_4 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFa_5 rfa_4 rfa_5 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFa_6 rfa_5 rfa_6 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFa_7 rfa_6 rfa_7 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFa_8 rfa_7 rfa_8 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFa_9 rfa_8 rfa_9 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFa_10 rfa_9 rfa_10 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFa_11 rfa_10 rfa_11 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFa_12 rfa_11 oa_p vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFa_13 rfa_11 oa_p vss sky130_fd_pr__res_high_po W=2.85 L=4.15
* CFa: 2 units of 30 x 30 um, 3.64 pF at tt; Cf across Rf: Rf Cf = Ra Cin (F8)
XCFa sum_n oa_p sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=2 m=2
* side b: the mirror image, inn -> sum_p, oa_n feeds back
* RBb: 7 units in series, Rb
XRBb_1 inn rbb_1 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRBb_2 rbb_1 rbb_2 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRBb_3 rbb_2 rbb_3 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRBb_4 rbb_3 rbb_4 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRBb_5 rbb_4 rbb_5 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRBb_6 rbb_5 rbb_6 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRBb_7 rbb_6 xb vss sky130_fd_pr__res_high_po W=2.85 L=4.15
* CBb: 61 units of 30 x 30 um, 110.9 pF at tt; Cb
XCBb xb inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=61 m=61
* RAb: 4 units in series and 2 in parallel, Ra
XRAb_1 xb rab_1 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRAb_2 rab_1 rab_2 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRAb_3 rab_2 rab_3 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRAb_4 rab_3 rab_4 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRAb_5 rab_4 sum_p vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRAb_6 rab_4 sum_p vss sky130_fd_pr__res_high_po W=2.85 L=4.15
* RFb: 11 units in series and 2 in parallel, Rf
XRFb_1 sum_p rfb_1 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFb_2 rfb_1 rfb_2 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFb_3 rfb_2 rfb_3 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFb_4 rfb_3 rfb_4 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFb_5 rfb_4 rfb_5 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFb_6 rfb_5 rfb_6 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFb_7 rfb_6 rfb_7 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFb_8 rfb_7 rfb_8 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFb_9 rfb_8 rfb_9 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFb_10 rfb_9 rfb_10 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFb_11 rfb_10 rfb_11 vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFb_12 rfb_11 oa_n vss sky130_fd_pr__res_high_po W=2.85 L=4.15
XRFb_13 rfb_11 oa_n vss sky130_fd_pr__res_high_po W=2.85 L=4.15
* CFb: 2 units of 30 x 30 um, 3.64 pF at tt; Cf
XCFb sum_p oa_n sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=2 m=2
.ends olf_eq_fb

.subckt olf_eq inp inn outp outn vocm ibias vdd vss
* the OTA's outp is the block's outn and its outn the block's outp (crossed: non-inverting port to port)
Xota sum_p sum_n outn outp vocm ibias vdd vss olf_ota_flt
Xfb inp inn sum_p sum_n outn outp vss olf_eq_fb
.ends olf_eq
