* OleLineFront bench offset: untrimmed input-referred offset of one mismatch sample
* The differential output DC at the operating point over the chain's own passband gain (100 kHz),
* signed. Also prints the operating point's common modes, to show the state is the live one.
.include inc/chain.spice
Vsp emfp 0 dc 0 ac 0.5
Vsn emfn 0 dc 0 ac 0.5 180
.control
op
let vos_out = v(outp)-v(outn)
let out_cm = (v(outp)+v(outn))/2
let lna_cm = (v(xtop.lna_op)+v(xtop.lna_on))/2
ac lin 1 100k 100k
let gpass = abs((v(outp)-v(outn))/(v(emfp)-v(emfn)))
let vos_mv = 1000*op1.vos_out/gpass
let out_cm_v = op1.out_cm
let lna_cm_v = op1.lna_cm
print vos_mv out_cm_v lna_cm_v
.endc
.end
