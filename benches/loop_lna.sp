* OleLineFront bench loop_lna: the LNA's differential loop and its OTA's common-mode loop
* The chain as olf_top wires it, with the LNA taken apart into its OTA and its feedback network
* (olf_lna_fb) and the loop probes between them; the equalizer and the biquad load it as in use.
* R2's taps are open nets of their own, as in olf_lna.
* Run by meas/loopbench.tcl, which opens the CM loop inside the OTA; prints pm_dm, ugf_mhz, gm_db,
* pm_cm, ugf_cm_mhz, gm_cm_db.
.include ../spice/olf_lna.spice
.include ../spice/olf_eq.spice
.include ../spice/olf_bq.spice
.include inc/line.spice
.include inc/adc.spice
Vdd vdd 0 {vdd}
Vocm vocm 0 0.9
Vsp emfp 0 0
Vsn emfn 0 0
Xline emfp emfn inp inn olf_tb_line
Xbias vdd 0 ib_lna ib_eq ib_bq olf_bias
Xota sum_p sum_n oa_p oa_n vocm ib_lna vdd 0 olf_ota_lna cmprobe={cmi}
Xfb inp inn sum_p sum_n xp xn 0 r2p1 r2p2 r2p3 r2p4 r2n1 r2n2 r2n3 r2n4 olf_lna_fb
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
