* OleLineFront datasheet curves: the chain's small-signal response, 1 kHz to 30 MHz
* The chain as every whole-chain bench drives and loads it (benches/inc/chain.spice: the 100 ohm line
* with its 100 nF coupling capacitors, the ADC input model). Writes ac.txt, 50 points a decade, in dB:
*   chain_db  differential output at the ADC input over the line's differential EMF
*   eq_db     the equalizer's output over its input (its boost)
*   bq_db     the biquad's output over its input
* Prints gain_db at 100 kHz (the ac bench's figure, read the same way), so that signoff has a figure
* to show that the run was live.
.include ../../benches/inc/chain.spice
Vsp emfp 0 dc 0 ac 0.5
Vsn emfn 0 dc 0 ac 0.5 180
.control
set wr_singlescale
set wr_vecnames
ac dec 50 1k 30meg
let chain_db = db((v(outp)-v(outn))/(v(emfp)-v(emfn)))
let eq_db = db((v(xtop.eq_op)-v(xtop.eq_on))/(v(xtop.lna_op)-v(xtop.lna_on)))
let bq_db = db((v(outp)-v(outn))/(v(xtop.eq_op)-v(xtop.eq_on)))
wrdata ac.txt chain_db eq_db bq_db
meas ac gain_db find chain_db at=100e3
.endc
.end
