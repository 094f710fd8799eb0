* OleLineFront bench part: the chain as every whole-chain deck drives and loads it.
* Line (100 ohm differential EMF between emfp/emfn and ground, 50 ohm and 100 nF a side),
* olf_top on a {vdd} supply with VOCM = 0.9 V from the bench, and the ADC input model.
* The deck supplies the EMF sources Vsp (emfp) and Vsn (emfn).
.include ../../spice/olf_top.spice
.include line.spice
.include adc.spice
Vdd vdd 0 {vdd}
Vocm vocm 0 0.9
Xline emfp emfn inp inn olf_tb_line
Xtop inp inn outp outn vocm vdd 0 olf_top
Xadc outp outn vocm olf_tb_adc
* Newton's starting point near the chain's live operating point. With only its sums and outputs
* set, ngspice's Newton failed on the extracted LNA core and fell back on gmin and source stepping,
* 25 to 170 s an operating point, against under 1 s from here at all five corners (design notes,
* section 18). A starting point only: each bench still solves its own operating point, and the rows
* offset_live and chain_start_live hold that point to the live one.
* Sums, outputs and each OTA's CM sense at VOCM; the nodes under a PMOS diode or load (first-stage
* outputs, CMFB mirrors, the bias's PMOS gate and the bias inputs of the OTAs) as vdd less a Vsg
* guessed a little above typical, so that the guess holds from fast_hot to slow_lowrc; the NMOS
* gates and the tails and CM pair sources as absolute values.
.nodeset v(xtop.xlna.sum_p)=0.9 v(xtop.xlna.sum_n)=0.9 v(xtop.lna_op)=0.9 v(xtop.lna_on)=0.9
+ v(xtop.xeq.sum_p)=0.9 v(xtop.xeq.sum_n)=0.9 v(xtop.eq_op)=0.9 v(xtop.eq_on)=0.9
+ v(xtop.xbq.sum_p)=0.9 v(xtop.xbq.sum_n)=0.9 v(outp)=0.9 v(outn)=0.9
+ v(xtop.xlna.xota.x1p)={vdd-1.0} v(xtop.xlna.xota.x1n)={vdd-1.0} v(xtop.xlna.xota.vcmfb)={vdd-1.32}
+ v(xtop.xlna.xota.cmr)={vdd-1.32} v(xtop.xlna.xota.cms)=0.9 v(xtop.xlna.xota.sc1)=0.2
+ v(xtop.xlna.xota.sc2)=0.2 v(xtop.xlna.xota.tail)=0.3 v(xtop.xlna.xota.nb)=0.69
+ v(xtop.xeq.xota.d1p)={vdd-1.15} v(xtop.xeq.xota.d1n)={vdd-1.15} v(xtop.xeq.xota.vcmfb)={vdd-1.32}
+ v(xtop.xeq.xota.dc2)={vdd-1.32} v(xtop.xeq.xota.cms)=0.9 v(xtop.xeq.xota.sc1)=0.2
+ v(xtop.xeq.xota.sc2)=0.2 v(xtop.xeq.xota.tail)=0.27 v(xtop.xeq.xota.vbn)=0.69
+ v(xtop.xbq.xota.d1p)={vdd-1.15} v(xtop.xbq.xota.d1n)={vdd-1.15} v(xtop.xbq.xota.vcmfb)={vdd-1.32}
+ v(xtop.xbq.xota.dc2)={vdd-1.32} v(xtop.xbq.xota.cms)=0.9 v(xtop.xbq.xota.sc1)=0.2
+ v(xtop.xbq.xota.sc2)=0.2 v(xtop.xbq.xota.tail)=0.27 v(xtop.xbq.xota.vbn)=0.69
+ v(xtop.xbias.pbias)={vdd-1.32} v(xtop.xbias.nbias)=0.72 v(xtop.xbias.vcas)=0.99
+ v(xtop.xbias.n1)=0.23 v(xtop.xbias.no_lna)=0.23 v(xtop.xbias.no_eq)=0.23 v(xtop.xbias.no_bq)=0.23
+ v(xtop.xbias.x)=0.02 v(xtop.ib_lna)={vdd-1.2} v(xtop.ib_eq)={vdd-1.26} v(xtop.ib_bq)={vdd-1.26}
