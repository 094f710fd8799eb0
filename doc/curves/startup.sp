* OleLineFront datasheet curves: start-up from zero, the startup bench's window (60 us)
* As benches/startup.sp: every node at 0 V (uic), the supply and VOCM ramped from 0 in 10 us, the line
* ground-referenced, the whole chain attached. Writes startup.txt against time: the bias's three
* output currents (each in its 0 V source at olf_top's level, which the OTA's PMOS diode feeds),
* the chain's output common mode (the ADC input's), and the supply.
* Prints ib_end_ua, the least of the three currents at the window's end in uA (the bias_live row's
* figure), so that signoff has a figure.
.include ../../spice/olf_top.spice
.include ../../benches/inc/line.spice
.include ../../benches/inc/adc.spice
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vocm vocm 0 dc 0.9 pwl(0 0 10u 0.9)
Vsp emfp 0 0
Vsn emfn 0 0
Xline emfp emfn inp inn olf_tb_line
Xtop inp inn outp outn vocm vdd 0 olf_top
Xadc outp outn vocm olf_tb_adc
.control
set wr_singlescale
set wr_vecnames
save vdd outp outn v.xtop.vib_lna#branch v.xtop.vib_eq#branch v.xtop.vib_bq#branch
tran 0.05u 60u 0 0.05u uic
let ib_lna = i(v.xtop.vib_lna)
let ib_eq = i(v.xtop.vib_eq)
let ib_bq = i(v.xtop.vib_bq)
let out_cm = (v(outp)+v(outn))/2
let supply = v(vdd)
wrdata startup.txt ib_lna ib_eq ib_bq out_cm supply
* the window's last point is at 60 us
let n = length(time)-1
let ib_end_ua = 1e6*min(ib_lna[n], min(ib_eq[n], ib_bq[n]))
print ib_end_ua
.endc
.end
