* OleLineFront bench loop_eq: the equalizer's differential loop and its OTA's common-mode loop
* The chain as olf_top wires it, with the equalizer taken apart into its OTA and its feedback
* network (olf_eq_fb) and the loop probes between them; the biquad and the ADC load it as in use.
* Run by meas/loopbench.tcl; prints pm_dm, ugf_mhz, gm_db, pm_cm, ugf_cm_mhz, gm_cm_db.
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
Xlna inp inn lna_op lna_on vocm ib_lna vdd 0 olf_lna
Xota sum_p sum_n oa_p oa_n vocm ib_eq vdd 0 olf_ota_flt cmprobe={cmi}
Xfb lna_op lna_on sum_p sum_n xp xn 0 olf_eq_fb
* the equalizer's outputs are crossed onto the block's: eq_op is the network side of oa_n
Xbq xn xp outp outn vocm ib_bq vdd 0 olf_bq
Xadc outp outn vocm olf_tb_adc
* The loops are taken about the chain's live operating point (shown live by the rows offset_live
* and chain_start_live): each OTA's inputs and outputs are set near VOCM as Newton's starting point.
* Without it, at slow_lowrc and -40 C with the extracted LNA core, gmin and source stepping failed
* and the .op fell into the LNA's all-low state (outputs 0.60 V, inputs 0.19 V), where |T| never
* crossed 1 (design notes, section 15).
.nodeset v(xlna.sum_p)=0.9 v(xlna.sum_n)=0.9 v(lna_op)=0.9 v(lna_on)=0.9 v(sum_p)=0.9 v(sum_n)=0.9 v(oa_p)=0.9 v(oa_n)=0.9 v(xbq.sum_p)=0.9 v(xbq.sum_n)=0.9 v(outp)=0.9 v(outn)=0.9
* and each OTA's inner nodes and the bias near their live values (benches/inc/chain.spice says why)
.include inc/start/lna_xlna.spice
.include inc/start/flt_xota.spice
.include inc/start/flt_xbq.spice
.include inc/start/bias.spice
.include inc/loop_probe.spice
.end
