* OleLineFront bench cm_tone: line common mode against the chain's linearity (design review H2)
* 1 Vpp differential at the ADC input at 200 kHz, and a common-mode tone of {acm} (0.2 V) peak at
* 50 kHz on both of the line's EMFs, which reaches the LNA OTA's inputs at R2/(R1 + R2) = 0.8 of its
* value. The differential EMF is scaled from the chain's own 200 kHz gain (an ac point first), as in
* the bench hd3. Each tone starts at the phase -arg(1 - Hc), Hc the line's coupling capacitors' share
* of that tone's EMF from an ac point (differential at 200 kHz, common mode at 50 kHz): the .op holds
* the EMFs' first values across the capacitors, which is then where the steady state has them, so no
* decaying offset (R C about 55 us differential, 270 us common mode) leaks into the DFT's bins
* (design notes, section 17).
* The post step (meas/cm_tone.tcl) reads two whole periods of 50 kHz (40 us) after 5 us of settling:
* every multiple of 50 kHz up to 1.1 MHz but the tone's own bin, that is the tone's sidebands at
* 200 +- k x 50 kHz, its harmonics and their sidebands, and the CM tone's own harmonics appearing
* differentially; it prints the largest as prod_dbc (dBc of the 200 kHz tone), its frequency
* prod_khz, the tone's level vout_vpp and the record's own floor floor_dbc (the bins between the
* 50 kHz grid, where no product falls).
.include inc/chain.spice
* Operating points: Newton starts near the live point (benches/inc/chain.spice); where that guess
* is too far off (the fs crossings at -40 C) ngspice falls back on gmin, then source stepping. A
* deck that left gmin stepping out (.option gminsteps=0, when only source stepping could find the
* point) failed all three .op runs at fs, passives low, -40 C in `make crossings`, and its
* transient then started from no operating point (a record floor of -65 dBc and a false -45 dBc
* product; design notes, section 20).
.param amp=0.05 ph=0 acm=0.2 phc=0
* each side's EMF: the differential tone, in series with the common-mode tone
Vsp emfp cmp dc 0 ac 0.5 sin(0 {amp} 200k 0 0 {ph})
Vsn emfn cmn dc 0 ac 0.5 180 sin(0 {-amp} 200k 0 0 {ph})
Vcp cmp 0 dc 0 ac 0 sin(0 {acm} 50k 0 0 {phc})
Vcn cmn 0 dc 0 ac 0 sin(0 {acm} 50k 0 0 {phc})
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
* the common mode alone at 50 kHz: its share across the capacitors (side p)
alter @Vsp[acmag] = 0
alter @Vsn[acmag] = 0
alter @Vcp[acmag] = 1
alter @Vcn[acmag] = 1
ac lin 1 50k 50k
let hcm = (v(xline.cp)-v(inp))/v(emfp)
let phcd = -180/pi*cph(1-hcm)
alterparam phc = $&phcd
reset
save outp outn
tran 40n 45u 0 40n
let vout = v(outp)-v(outn)
wrdata cm_tone.txt vout
.endc
.end
