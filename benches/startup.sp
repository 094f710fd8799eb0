* OleLineFront bench startup: the constant-gm bias's start-up, with the whole chain attached
* Every node starts at 0 V (uic); the supply and VOCM ramp from 0 in 10 us; the line is
* ground-referenced, as in use. Only the bias's three output currents are saved, each read in its
* 0 V source at olf_top's level (Vib_lna, Vib_eq, Vib_bq: the same on the schematic and the drawn
* bias, design review J4), the current that the OTA's PMOS diode gives. The window is 60 us: the bias
* settles within microseconds, while the chain's coupling capacitors take milliseconds (that is
* the chain_start bench). startup.txt holds the three currents against time; the post step
* (meas/settle.tcl) gives t_start_us, from the supply's 90 % (9 us) until every current stays
* within 5 % of its value at the window's end (the locked row startup). Since a bias that never
* starts is also 'settled' (at picoamps), ib_end_ua prints the least of the three currents at the
* window's end, in uA: the project's row bias_live holds it to the live state.
.include ../spice/olf_top.spice
.include inc/line.spice
.include inc/adc.spice
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vocm vocm 0 dc 0.9 pwl(0 0 10u 0.9)
Vsp emfp 0 0
Vsn emfn 0 0
Xline emfp emfn inp inn olf_tb_line
Xtop inp inn outp outn vocm vdd 0 olf_top
Xadc outp outn vocm olf_tb_adc
* KLU, the sparse solver for the extracted chain: about a tenth off a run (not in the noise deck:
* ngspice's .noise fails with it)
.option klu
.control
set wr_singlescale
set wr_vecnames
save v.xtop.vib_lna#branch v.xtop.vib_eq#branch v.xtop.vib_bq#branch
tran 0.1u 60u 0 0.1u uic
let ib_lna = i(v.xtop.vib_lna)
let ib_eq = i(v.xtop.vib_eq)
let ib_bq = i(v.xtop.vib_bq)
wrdata startup.txt ib_lna ib_eq ib_bq
meas tran ie_lna find ib_lna at=60u
meas tran ie_eq find ib_eq at=60u
meas tran ie_bq find ib_bq at=60u
let ib_end_ua = 1e6*min(ie_lna, min(ie_eq, ie_bq))
print ib_end_ua
.endc
.end
