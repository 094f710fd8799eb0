* OleLineFront bench ac: the chain's small-signal response, 1 kHz to 30 MHz
* Prints gain_db (EMF to ADC input at 100 kHz), eq_boost_1mhz_db and eq_lift_100k_db (equalizer
* output over its input), gain_1mhz_db; the post step finds bq_f3db_mhz (biquad output over biquad
* input, in the chain) from bq.txt.
.include inc/chain.spice
Vsp emfp 0 dc 0 ac 0.5
Vsn emfn 0 dc 0 ac 0.5 180
* KLU, the sparse solver for the extracted chain: about a tenth off a run (not in the noise deck:
* ngspice's .noise fails with it)
.option klu
.control
set wr_singlescale
set wr_vecnames
ac dec 50 1k 30meg
let gdb = db((v(outp)-v(outn))/(v(emfp)-v(emfn)))
let geq = db((v(xtop.eq_op)-v(xtop.eq_on))/(v(xtop.lna_op)-v(xtop.lna_on)))
meas ac gain_db find gdb at=100e3
meas ac gain_1mhz_db find gdb at=1e6
meas ac eq_boost_1mhz_db find geq at=1e6
meas ac eq_lift_100k_db find geq at=100e3
let hbq = (v(outp)-v(outn))/(v(xtop.eq_op)-v(xtop.eq_on))
let hbq_re = real(hbq)
let hbq_im = imag(hbq)
wrdata bq.txt hbq_re hbq_im
.endc
.end
