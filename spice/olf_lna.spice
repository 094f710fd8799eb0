* olf_lna: OleLineFront low-noise amplifier, inverting resistive feedback around olf_ota_lna.
* Gain from the line's EMF: R2/(R1 + 50 ohm source) = 2138/553 = 3.87 at tt (11.75 dB); the chain's
* 12.0 dB at 100 kHz adds the equalizer's lift (0.30 dB at tt) and the OTA's finite loop gain.
* The feedback network is the leaf cell olf_lna_fb (xschem/olf_lna_fb.sch, drawn as
* layout/olf_lna_fb.tcl): R1 = 1 unit and R2 = 4.25 units (4 in series and 4 in parallel) of one
* unit res_high_po W=5.7 L=7.55, 503 ohm at tt, and Cf (10 MIM units of 20 x 20 um, 8.1 pF) across
* R2; the sizes and their reasons are in the schematic. The ratio was set last on the transistor
* chain at tt: 4.2 units gave 11.94 dB, 4.25 gives 12.05 dB; see the design notes.
* R2's taps (nets r2p1..r2p4, r2n1..r2n4) are ports of olf_lna_fb, left open here (nets of their
* own) until the gain step (design review F5).
* Inverting: inp reaches the OTA's inp (sum_p), whose feedback comes from the OTA's outn, and the
* OTA's outn is the block's outp, so the block inverts port to port (-179 degrees at 100 kHz, tt,
* .ac of the chain with the extracted core, make datasheet's scratch runs, 2026-12-25); the
* equalizer and the biquad do not invert, so the chain does.
* The cells olf_ota_lna and olf_lna_fb come from build/xschem/ (netlisted by make).

.subckt olf_lna inp inn outp outn vocm ibias vdd vss
* the OTA's outp is the block's outn and its outn the block's outp (the block inverts port to port)
Xota sum_p sum_n outn outp vocm ibias vdd vss olf_ota_lna
Xfb inp inn sum_p sum_n outn outp vss r2p1 r2p2 r2p3 r2p4 r2n1 r2n2 r2n3 r2n4 olf_lna_fb
.ends olf_lna
