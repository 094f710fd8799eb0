* OleLineFront datasheet curves: the supply's reach to the ADC input, 10 kHz to 2 MHz
* The chain as every whole-chain bench drives and loads it (benches/inc/chain.spice), the line's EMFs
* quiet, a 1 V ac tone on vdd (design review K3). VOCM stays an ideal source: its own rejection is the
* ADC side's. Writes psr.txt, 20 points a decade, in dB of the tone on vdd:
*   dm_db  the differential output at the ADC input (outp - outn)
*   cm_db  the output common mode ((outp + outn)/2)
* With no mismatch only the drawn LNA core's own asymmetry makes dm; each mismatch sample makes more.
* Prints each at 100 kHz and 1 MHz, so that signoff has figures.
.include ../../benches/inc/chain.spice
Vsp emfp 0 dc 0 ac 0
Vsn emfn 0 dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
alter @Vdd[acmag] = 1
ac dec 20 10k 2meg
let dm_db = db(v(outp)-v(outn))
let cm_db = db((v(outp)+v(outn))/2)
wrdata psr.txt dm_db cm_db
* read as the ac bench reads its gain (the grid's own points land 0.1 to 0.2 % off 100 kHz and 1 MHz)
meas ac psr_dm_100k_db find dm_db at=100e3
meas ac psr_cm_100k_db find cm_db at=100e3
meas ac psr_dm_1meg_db find dm_db at=1e6
meas ac psr_cm_1meg_db find cm_db at=1e6
.endc
.end
