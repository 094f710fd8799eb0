* olf_lna: OleLineFront low-noise amplifier, inverting resistive feedback around olf_ota_lna.
* Gain from the line's EMF: R2/(R1 + 50 ohm source) = 2138/553 = 3.87 at tt (11.75 dB); the chain's
* 12.0 dB at 100 kHz adds the equalizer's 0.37 dB lift and the OTA's finite loop gain.
* Every resistor is one unit res_high_po W=5.73 L=7.6, 503 ohm at tt (kit model, tt run): R1 = 1 unit,
* R2 = 4 units in series and 4 in parallel (4.25 units), so the ratio is a count of units and both
* sides and both resistors track. The ratio was set last on the transistor chain at tt: 4.2 units
* gave 11.94 dB, 4.25 gives 12.05 dB (the unit's step is 0.1 dB here); see the design notes.
* R1 = 503 ohm keeps the resistors' share of the input noise at about 4.7 nV (design review F2).
* Cf (5 MIM units of 20 x 20 um, 4.06 pF) across R2 cancels the pole of the OTA's input capacitance
* (about 16 pF a side) at the summing node: R2 Cf is about R1 Cin (design review F8).
* Inverting inside: inp reaches the OTA's inp (sum_p), whose feedback comes from the OTA's outn; the
* block's outputs are crossed, so the block is non-inverting port to port.
* The OTA cell olf_ota_lna comes from build/xschem/olf_ota_lna.spice (netlisted by make).

.subckt olf_lna_fb inp inn sum_p sum_n oa_p oa_n vss
* R1 a side: one unit. R2 a side: 4 units in series + 4 in parallel (4.25 units).
XR1P inp sum_p vss sky130_fd_pr__res_high_po W=5.73 L=7.6 mult=1 m=1
XR1N inn sum_n vss sky130_fd_pr__res_high_po W=5.73 L=7.6 mult=1 m=1
XR2P1 sum_p r2p1 vss sky130_fd_pr__res_high_po W=5.73 L=7.6 mult=1 m=1
XR2P2 r2p1 r2p2 vss sky130_fd_pr__res_high_po W=5.73 L=7.6 mult=1 m=1
XR2P3 r2p2 r2p3 vss sky130_fd_pr__res_high_po W=5.73 L=7.6 mult=1 m=1
XR2P4 r2p3 r2p4 vss sky130_fd_pr__res_high_po W=5.73 L=7.6 mult=1 m=1
XR2P5 r2p4 oa_n vss sky130_fd_pr__res_high_po W=5.73 L=7.6 mult=1 m=1
XR2P6 r2p4 oa_n vss sky130_fd_pr__res_high_po W=5.73 L=7.6 mult=1 m=1
XR2P7 r2p4 oa_n vss sky130_fd_pr__res_high_po W=5.73 L=7.6 mult=1 m=1
XR2P8 r2p4 oa_n vss sky130_fd_pr__res_high_po W=5.73 L=7.6 mult=1 m=1
XR2N1 sum_n r2n1 vss sky130_fd_pr__res_high_po W=5.73 L=7.6 mult=1 m=1
XR2N2 r2n1 r2n2 vss sky130_fd_pr__res_high_po W=5.73 L=7.6 mult=1 m=1
XR2N3 r2n2 r2n3 vss sky130_fd_pr__res_high_po W=5.73 L=7.6 mult=1 m=1
XR2N4 r2n3 r2n4 vss sky130_fd_pr__res_high_po W=5.73 L=7.6 mult=1 m=1
XR2N5 r2n4 oa_p vss sky130_fd_pr__res_high_po W=5.73 L=7.6 mult=1 m=1
XR2N6 r2n4 oa_p vss sky130_fd_pr__res_high_po W=5.73 L=7.6 mult=1 m=1
XR2N7 r2n4 oa_p vss sky130_fd_pr__res_high_po W=5.73 L=7.6 mult=1 m=1
XR2N8 r2n4 oa_p vss sky130_fd_pr__res_high_po W=5.73 L=7.6 mult=1 m=1
* Cf across R2, both sides: the lead that cancels the input pole (F8)
XCFP sum_p oa_n sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=5 m=5
XCFN sum_n oa_p sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=5 m=5
.ends olf_lna_fb

.subckt olf_lna inp inn outp outn vocm ibias vdd vss
* the OTA's outp is the block's outn and its outn the block's outp (crossed: non-inverting port to port)
Xota sum_p sum_n outn outp vocm ibias vdd vss olf_ota_lna
Xfb inp inn sum_p sum_n outn outp vss olf_lna_fb
.ends olf_lna
