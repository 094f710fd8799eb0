* OleLineFront bench loop_lna_open: the LNA's loops with the line unplugged (design review H1)
* The bench loop_lna with the line and its source replaced by 2 pF from each pin to ground (an open
* line: the pin, its pad and the board's trace); nothing else changed. With the line open the
* feedback factor (G2 + s Cf)/(G2 + Ga + s (Cf + Cin)) has Ga -> 0: it is 1 at low frequency and
* falls to Cf/(Cf + Cin) through a pole-zero doublet just under the loop's crossover, the case
* where the LNA's differential loop has the least margin. Held to 55 degrees (DM) like every
* differential loop. Run by meas/loopbench.tcl, which opens the CM loop inside the OTA; prints
* pm_dm, ugf_mhz, gm_db, pm_cm, ugf_cm_mhz, gm_cm_db.
.include ../spice/olf_lna.spice
.include ../spice/olf_eq.spice
.include ../spice/olf_bq.spice
.include inc/adc.spice
Vdd vdd 0 {vdd}
Vocm vocm 0 0.9
* the line unplugged: 2 pF a pin to ground in place of olf_tb_line and its EMF sources
Cpinp inp 0 2p
Cpinn inn 0 2p
Xbias vdd 0 ib_lna ib_eq ib_bq olf_bias
Xota sum_p sum_n oa_p oa_n vocm ib_lna vdd 0 olf_ota_lna cmprobe={cmi}
Xfb inp inn sum_p sum_n xp xn 0 r2p1 r2p2 r2p3 r2p4 r2n1 r2n2 r2n3 r2n4 olf_lna_fb
* the LNA's outputs are crossed onto the block's: lna_op is the network side of oa_n
Xeq xn xp eq_op eq_on vocm ib_eq vdd 0 olf_eq
Xbq eq_op eq_on outp outn vocm ib_bq vdd 0 olf_bq
Xadc outp outn vocm olf_tb_adc
* The loops are taken about the chain's live operating point, as in loop_lna (design notes,
* section 15): each OTA's inputs and outputs near VOCM as Newton's starting point.
.nodeset v(sum_p)=0.9 v(sum_n)=0.9 v(oa_p)=0.9 v(oa_n)=0.9 v(xeq.sum_p)=0.9 v(xeq.sum_n)=0.9 v(eq_op)=0.9 v(eq_on)=0.9 v(xbq.sum_p)=0.9 v(xbq.sum_n)=0.9 v(outp)=0.9 v(outn)=0.9
* and each OTA's inner nodes and the bias near their live values (benches/inc/chain.spice says why)
.include inc/start/lna_xota.spice
.include inc/start/flt_xeq.spice
.include inc/start/flt_xbq.spice
.include inc/start/bias.spice
.include inc/loop_probe.spice
.end
