* olf_top: the OleLineFront receive chain, LNA -> equalizer -> biquad, with its bias.
* Ports: inp inn (chip inputs, after the board's coupling capacitors), outp outn (to the ADC),
* vocm (output common-mode reference from the ADC, 0.9 V), vdd vss.
* Inner nets are named for the benches: lna_op/lna_on (LNA out, equalizer in), eq_op/eq_on
* (equalizer out, biquad in), ib_lna/ib_eq/ib_bq (bias currents into each OTA).
* Each bias current passes a 0 V source (Vib_lna, Vib_eq, Vib_bq), where the benches read it alike on
* the schematic and on the drawn bias, whose extraction renames its devices (design review J4).
.include olf_lna.spice
.include olf_eq.spice
.include olf_bq.spice
.subckt olf_top inp inn outp outn vocm vdd vss
Xbias vdd vss ibo_lna ibo_eq ibo_bq olf_bias
Vib_lna ib_lna ibo_lna 0
Vib_eq ib_eq ibo_eq 0
Vib_bq ib_bq ibo_bq 0
Xlna inp inn lna_op lna_on vocm ib_lna vdd vss olf_lna
Xeq lna_op lna_on eq_op eq_on vocm ib_eq vdd vss olf_eq
Xbq eq_op eq_on outp outn vocm ib_bq vdd vss olf_bq
.ends olf_top
