* OleLineFront bench hd3: third harmonic at 1 Vpp differential output, 200 kHz
* The EMF is scaled from the chain's own 200 kHz gain (an ac point first) to give 0.5 V peak
* differential at the ADC input; the post step takes a single-bin DFT over six whole periods
* after five periods of settling (hd3.txt: time and the differential output).
.include inc/chain.spice
.param amp=0.05
Vsp emfp 0 dc 0 ac 0.5 sin(0 {amp} 200k)
Vsn emfn 0 dc 0 ac 0.5 180 sin(0 {-amp} 200k)
.control
set wr_singlescale
set wr_vecnames
ac lin 1 200k 200k
let g200 = abs((v(outp)-v(outn))/(v(emfp)-v(emfn)))
let a = 0.25/g200
alterparam amp = $&a
reset
tran 10n 62u 0 10n
let vout = v(outp)-v(outn)
wrdata hd3.txt vout
.endc
.end
