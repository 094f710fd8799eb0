* OleLineFront bench hd3: third harmonic at 1 Vpp differential output, 200 kHz
* The EMF is scaled from the chain's own 200 kHz gain (an ac point first) to give 0.5 V peak
* differential at the ADC input; the post step takes a single-bin DFT over six whole periods
* after three periods of settling (hd3.txt: time and the differential output), at a 40 ns step
* (at tt: -80.026 dBc against -80.027 after six periods at 10 ns, a quarter of the time; design
* notes, section 18).
* The tone starts at the phase ph = -arg(1 - Hc), Hc the line's coupling capacitors' share of the
* EMF from the same ac point: the .op holds the EMF's first value across the capacitors, which is
* then where the steady state has them, so no decaying offset (their R C is about 55 us) leaks into
* the DFT's bins (design notes, section 17: from phase 0 the bench read HD2 -82 dBc, a symmetric
* chain's -112 dBc, and HD3 0.9 dB low at tt).
.include inc/chain.spice
.param amp=0.05 ph=0
Vsp emfp 0 dc 0 ac 0.5 sin(0 {amp} 200k 0 0 {ph})
Vsn emfn 0 dc 0 ac 0.5 180 sin(0 {-amp} 200k 0 0 {ph})
* KLU, the sparse solver for the extracted chain: about a tenth off a run (not in the noise deck:
* ngspice's .noise fails with it)
.option klu
.control
set wr_singlescale
set wr_vecnames
ac lin 1 200k 200k
let g200 = abs((v(outp)-v(outn))/(v(emfp)-v(emfn)))
let hc = (v(xline.cp)-v(inp)-v(xline.cn)+v(inn))/(v(emfp)-v(emfn))
let a = 0.25/g200
let phd = -180/pi*cph(1-hc)
alterparam amp = $&a
alterparam ph = $&phd
reset
tran 40n 47u 0 40n
let vout = v(outp)-v(outn)
wrdata hd3.txt vout
.endc
.end
