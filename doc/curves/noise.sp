* OleLineFront datasheet curves: the input-referred noise spectrum, 10 kHz to 10 MHz
* As the noise bench (benches/noise.sp): referred to the line's differential EMF, whose 50 ohm
* resistors are noiseless (their noise is the line's), the ADC's switch resistance noiseless too.
* Writes noise.txt, 20 points a decade: vn_nv, the input-referred density in nV/rtHz.
* Prints vn_100k_nv (the grid's point at 100 kHz), so that signoff has a figure.
* No KLU here: it breaks .noise.
.include ../../benches/inc/chain.spice
Vsp emfp 0 dc 0 ac 1
Vsn emfn 0 dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) Vsp dec 20 10k 10meg
setplot noise1
let vn_nv = 1e9*inoise_spectrum
wrdata noise.txt vn_nv
* 10 kHz x 10^(20/20): the grid's 21st point is 100 kHz
let vn_100k_nv = vn_nv[20]
print vn_100k_nv
.endc
.end
