* olf_eq: single-amplifier inverting active-RC shelf equalizer, 0 dB at low frequency, 6.2 dB at 1 MHz.
* Rin = Ra + Rb with Cb across Rb, Rf = Ra + Rb (0 dB LF), Rb = 1.4 Ra (F4): zero 1/(2 pi Rb Cb) = 300 kHz,
* pole 1/(2 pi (Ra||Rb) Cb) = 720 kHz, plateau Rf/Ra = x2.4; Cf across Rf cancels the OTA input pole
* (Rf Cf = Ra Cin, F8), so the loop's beta stays about Ra/(Ra+Rf) = 0.29 at high frequency.
* Every resistor is one unit res_high_po W=2.85 L=3.95 (about 592 ohm at tt, kit formula and tt run);
* Ra = 5, Rb = 7, Rf = 12 units a side: the ratios are unit counts.
* Inverting inside: inp reaches the OTA's inn (sum_n) and the OTA's outp (oa_p) feeds back to it; the
* block's outputs are crossed (outp = oa_n), so the block is non-inverting port to port.
* The OTA cell olf_ota_flt comes from build/xschem/olf_ota_flt.spice (netlisted by make); the bench includes it.

.subckt olf_eq_fb inp inn sum_p sum_n oa_p oa_n vss
* side a: inp -> Rb||Cb -> xa -> Ra -> sum_n; Rf||Cf from oa_p to sum_n
* Cb sits on the input side, with its bottom plate (c1) on the driven input: no plate parasitic on the summing node.
* RBa: 7 units in series, Rb = 1.4 Ra, 4.14 k (F4)
XRBa_1 inp rba_1 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRBa_2 rba_1 rba_2 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRBa_3 rba_2 rba_3 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRBa_4 rba_3 rba_4 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRBa_5 rba_4 rba_5 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRBa_6 rba_5 rba_6 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRBa_7 rba_6 xa vss sky130_fd_pr__res_high_po W=2.85 L=3.95
* CBa: 71 units of 30 x 30 um, 129.08 pF at tt; Cb across Rb: zero at 300 kHz
XCBa xa inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=71 m=71
* RAa: 5 units in series, Ra, 2.96 k
XRAa_1 xa raa_1 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRAa_2 raa_1 raa_2 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRAa_3 raa_2 raa_3 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRAa_4 raa_3 raa_4 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRAa_5 raa_4 sum_n vss sky130_fd_pr__res_high_po W=2.85 L=3.95
* RFa: 12 units in series, Rf = Ra + Rb, 7.1 k: 0 dB at low frequency
XRFa_1 sum_n rfa_1 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFa_2 rfa_1 rfa_2 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFa_3 rfa_2 rfa_3 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFa_4 rfa_3 rfa_4 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFa_5 rfa_4 rfa_5 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFa_6 rfa_5 rfa_6 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFa_7 rfa_6 rfa_7 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFa_8 rfa_7 rfa_8 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFa_9 rfa_8 rfa_9 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFa_10 rfa_9 rfa_10 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFa_11 rfa_10 rfa_11 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFa_12 rfa_11 oa_p vss sky130_fd_pr__res_high_po W=2.85 L=3.95
* CFa: 2 units of 30 x 30 um, 3.64 pF at tt; Cf across Rf: Rf Cf = Ra Cin (F8)
XCFa sum_n oa_p sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=2 m=2
* side b: the mirror image, inn -> sum_p, oa_n feeds back
* RBb: 7 units in series, Rb
XRBb_1 inn rbb_1 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRBb_2 rbb_1 rbb_2 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRBb_3 rbb_2 rbb_3 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRBb_4 rbb_3 rbb_4 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRBb_5 rbb_4 rbb_5 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRBb_6 rbb_5 rbb_6 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRBb_7 rbb_6 xb vss sky130_fd_pr__res_high_po W=2.85 L=3.95
* CBb: 71 units of 30 x 30 um, 129.08 pF at tt; Cb
XCBb xb inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=71 m=71
* RAb: 5 units in series, Ra
XRAb_1 xb rab_1 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRAb_2 rab_1 rab_2 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRAb_3 rab_2 rab_3 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRAb_4 rab_3 rab_4 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRAb_5 rab_4 sum_p vss sky130_fd_pr__res_high_po W=2.85 L=3.95
* RFb: 12 units in series, Rf
XRFb_1 sum_p rfb_1 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFb_2 rfb_1 rfb_2 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFb_3 rfb_2 rfb_3 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFb_4 rfb_3 rfb_4 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFb_5 rfb_4 rfb_5 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFb_6 rfb_5 rfb_6 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFb_7 rfb_6 rfb_7 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFb_8 rfb_7 rfb_8 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFb_9 rfb_8 rfb_9 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFb_10 rfb_9 rfb_10 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFb_11 rfb_10 rfb_11 vss sky130_fd_pr__res_high_po W=2.85 L=3.95
XRFb_12 rfb_11 oa_n vss sky130_fd_pr__res_high_po W=2.85 L=3.95
* CFb: 2 units of 30 x 30 um, 3.64 pF at tt; Cf
XCFb sum_p oa_n sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=2 m=2
.ends olf_eq_fb

.subckt olf_eq inp inn outp outn vocm ibias vdd vss
* the OTA's outp is the block's outn and its outn the block's outp (crossed: non-inverting port to port)
Xota sum_p sum_n outn outp vocm ibias vdd vss olf_ota_flt
Xfb inp inn sum_p sum_n outn outp vss olf_eq_fb
.ends olf_eq
