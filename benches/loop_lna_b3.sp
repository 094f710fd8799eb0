* OleLineFront bench loop_lna_b3: the LNA's loops at beta 1/3 (design review F5)
* As loop_lna, but with the LNA's R2 tapped down to 2.2 units a side (about 1.12 k, twice R1 plus the
* source's 50 ohm), the feedback factor of the later gain step to a gain of two. The network is this
* bench's own (olf_lna_fb_b3, the same unit res_high_po as olf_lna_fb); Cf is kept as drawn across
* the tapped R2. Run by meas/loopbench.tcl; prints pm_dm, ugf_mhz, gm_db, pm_cm, ugf_cm_mhz, gm_cm_db.
.include ../spice/olf_lna.spice
.include ../spice/olf_eq.spice
.include ../spice/olf_bq.spice
.include inc/line.spice
.include inc/adc.spice

.subckt olf_lna_fb_b3 inp inn sum_p sum_n oa_p oa_n vss
* R1 a side: one unit, as in olf_lna_fb. R2 a side: 2 units in series + 5 in parallel (2.2 units).
* The unit is olf_lna_fb's (W=5.7 L=7.55, 503 ohm at tt), each unit its own instance.
XR1P inp sum_p vss sky130_fd_pr__res_high_po W=5.7 L=7.55 mult=1 m=1
XR1N inn sum_n vss sky130_fd_pr__res_high_po W=5.7 L=7.55 mult=1 m=1
XR2P1 sum_p r2p1 vss sky130_fd_pr__res_high_po W=5.7 L=7.55 mult=1 m=1
XR2P2 r2p1 r2p2 vss sky130_fd_pr__res_high_po W=5.7 L=7.55 mult=1 m=1
XR2P3 r2p2 oa_n vss sky130_fd_pr__res_high_po W=5.7 L=7.55 mult=1 m=1
XR2P4 r2p2 oa_n vss sky130_fd_pr__res_high_po W=5.7 L=7.55 mult=1 m=1
XR2P5 r2p2 oa_n vss sky130_fd_pr__res_high_po W=5.7 L=7.55 mult=1 m=1
XR2P6 r2p2 oa_n vss sky130_fd_pr__res_high_po W=5.7 L=7.55 mult=1 m=1
XR2P7 r2p2 oa_n vss sky130_fd_pr__res_high_po W=5.7 L=7.55 mult=1 m=1
XR2N1 sum_n r2n1 vss sky130_fd_pr__res_high_po W=5.7 L=7.55 mult=1 m=1
XR2N2 r2n1 r2n2 vss sky130_fd_pr__res_high_po W=5.7 L=7.55 mult=1 m=1
XR2N3 r2n2 oa_p vss sky130_fd_pr__res_high_po W=5.7 L=7.55 mult=1 m=1
XR2N4 r2n2 oa_p vss sky130_fd_pr__res_high_po W=5.7 L=7.55 mult=1 m=1
XR2N5 r2n2 oa_p vss sky130_fd_pr__res_high_po W=5.7 L=7.55 mult=1 m=1
XR2N6 r2n2 oa_p vss sky130_fd_pr__res_high_po W=5.7 L=7.55 mult=1 m=1
XR2N7 r2n2 oa_p vss sky130_fd_pr__res_high_po W=5.7 L=7.55 mult=1 m=1
XCFP sum_p oa_n sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=10 m=10
XCFN sum_n oa_p sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=10 m=10
.ends olf_lna_fb_b3
Vdd vdd 0 {vdd}
Vocm vocm 0 0.9
Vsp emfp 0 0
Vsn emfn 0 0
Xline emfp emfn inp inn olf_tb_line
Xbias vdd 0 ib_lna ib_eq ib_bq olf_bias
Xota sum_p sum_n oa_p oa_n vocm ib_lna vdd 0 olf_ota_lna cmprobe={cmi}
Xfb inp inn sum_p sum_n xp xn 0 olf_lna_fb_b3
* the LNA's outputs are crossed onto the block's: lna_op is the network side of oa_n
Xeq xn xp eq_op eq_on vocm ib_eq vdd 0 olf_eq
Xbq eq_op eq_on outp outn vocm ib_bq vdd 0 olf_bq
Xadc outp outn vocm olf_tb_adc
* The loops are taken about the chain's live operating point (shown live by the rows offset_live
* and chain_start_live): each OTA's inputs and outputs are set near VOCM as Newton's starting point.
* Without it, at slow_lowrc and -40 C with the extracted LNA core, gmin and source stepping failed
* and the .op fell into the LNA's all-low state (outputs 0.60 V, inputs 0.19 V), where |T| never
* crossed 1 (design notes, section 15).
.nodeset v(sum_p)=0.9 v(sum_n)=0.9 v(oa_p)=0.9 v(oa_n)=0.9 v(xeq.sum_p)=0.9 v(xeq.sum_n)=0.9 v(eq_op)=0.9 v(eq_on)=0.9 v(xbq.sum_p)=0.9 v(xbq.sum_n)=0.9 v(outp)=0.9 v(outn)=0.9
* and each OTA's inner nodes and the bias near their live values (benches/inc/chain.spice says why)
.include inc/start/lna_xota.spice
.include inc/start/flt_xeq.spice
.include inc/start/flt_xbq.spice
.include inc/start/bias.spice
.include inc/loop_probe.spice
.end
