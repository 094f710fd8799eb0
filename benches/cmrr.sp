* OleLineFront bench cmrr: common-mode rejection at 100 kHz, one mismatch sample
* Differential gain from the EMF (0.5/-0.5 a side) over the common-mode to differential gain
* (1 V in phase on both sides of the line), both to the ADC input.
.include inc/chain.spice
Vsp emfp 0 dc 0 ac 0.5
Vsn emfn 0 dc 0 ac 0.5 180
* KLU, the sparse solver for the extracted chain: about a tenth off a run (not in the noise deck:
* ngspice's .noise fails with it)
.option klu
.control
ac lin 1 100k 100k
let adm = abs((v(outp)-v(outn))/(v(emfp)-v(emfn)))
alter @Vsp[acmag] = 1
alter @Vsn[acmag] = 1
alter @Vsn[acphase] = 0
ac lin 1 100k 100k
let acm = abs((v(outp)-v(outn))/((v(emfp)+v(emfn))/2))
let cmrr_db = db(ac1.adm/acm)
print cmrr_db
.endc
.end
