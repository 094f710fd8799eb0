* OleLineFront bench noise: input-referred noise density, referred to the source's differential EMF
* The line's 50 ohm resistors are noiseless; the input source is Vsp (a unit on emfp is a unit of
* differential EMF). Prints vn_200k_nv, vn_25k_nv, vn_138k_nv, vn_1104k_nv (138 kHz and 1.104 MHz:
* the downstream band's edges); the post step splits the density at 200 kHz into each block's
* input-referred share (design review F2) from shares.raw.
.include inc/chain.spice
Vsp emfp 0 dc 0 ac 1
Vsn emfn 0 dc 0 ac 0
.control
set filetype=ascii
* 200 kHz with every generator's contribution, written for the shares; then 25 kHz, 138 kHz and
* 1.104 MHz.
* Each run is one exact point, so no figure is read off an interpolated grid.
noise v(outp,outn) Vsp lin 1 200k 200k 1
write shares.raw
let vn_200k_nv = 1e9*inoise_spectrum
print vn_200k_nv
noise v(outp,outn) Vsp lin 1 25k 25k
let vn_25k_nv = 1e9*inoise_spectrum
print vn_25k_nv
noise v(outp,outn) Vsp lin 1 138k 138k
let vn_138k_nv = 1e9*inoise_spectrum
print vn_138k_nv
noise v(outp,outn) Vsp lin 1 1104k 1104k
let vn_1104k_nv = 1e9*inoise_spectrum
print vn_1104k_nv
.endc
.end
