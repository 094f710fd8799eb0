* OleLineFront bench noise: input-referred noise density, referred to the source's differential EMF
* The line's 50 ohm resistors are noiseless; the input source is Vsp (a unit on emfp is a unit of
* differential EMF). Prints vn_25k_nv, vn_200k_nv, vn_1104k_nv; the post step splits the density
* at 200 kHz into each block's input-referred share (design review F2) from shares.raw.
.include inc/chain.spice
Vsp emfp 0 dc 0 ac 1
Vsn emfn 0 dc 0 ac 0
.control
set filetype=ascii
* one point at 200 kHz with every generator's contribution, for the shares
noise v(outp,outn) Vsp lin 1 200k 200k 1
setplot noise1
write shares.raw
* the spectrum
noise v(outp,outn) Vsp dec 20 1k 10meg
setplot noise3
meas noise vn25 find inoise_spectrum at=25e3
meas noise vn200 find inoise_spectrum at=200e3
meas noise vn1104 find inoise_spectrum at=1104e3
let vn_25k_nv = vn25*1e9
let vn_200k_nv = vn200*1e9
let vn_1104k_nv = vn1104*1e9
print vn_25k_nv vn_200k_nv vn_1104k_nv
.endc
.end
