* OleLineFront bench offset: untrimmed input-referred offset of one mismatch sample
* The differential output DC at the operating point over the chain's own passband gain (100 kHz),
* signed. A failed operating point silently becomes a transient one, whose figure would still be
* printed: op_cm_err_mv, the worst distance of any OTA's input or output common mode from VOCM at
* the operating point, shows that the sample's state is the live one (row offset_live).
.include inc/chain.spice
Vsp emfp 0 dc 0 ac 0.5
Vsn emfn 0 dc 0 ac 0.5 180
* KLU, the sparse solver for the extracted chain: about a tenth off a run (not in the noise deck:
* ngspice's .noise fails with it)
.option klu
.control
op
let vos_out = v(outp)-v(outn)
let cmerr = vector(6)
let cmerr[0] = abs((v(xtop.xlna.sum_p)+v(xtop.xlna.sum_n))/2-0.9)
let cmerr[1] = abs((v(xtop.lna_op)+v(xtop.lna_on))/2-0.9)
let cmerr[2] = abs((v(xtop.xeq.sum_p)+v(xtop.xeq.sum_n))/2-0.9)
let cmerr[3] = abs((v(xtop.eq_op)+v(xtop.eq_on))/2-0.9)
let cmerr[4] = abs((v(xtop.xbq.sum_p)+v(xtop.xbq.sum_n))/2-0.9)
let cmerr[5] = abs((v(outp)+v(outn))/2-0.9)
let cm_worst = vecmax(cmerr)
ac lin 1 100k 100k
let gpass = abs((v(outp)-v(outn))/(v(emfp)-v(emfn)))
let vos_mv = 1000*op1.vos_out/gpass
let op_cm_err_mv = 1000*op1.cm_worst
print vos_mv op_cm_err_mv
.endc
.end
