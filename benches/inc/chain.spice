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
