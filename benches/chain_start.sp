* OleLineFront bench chain_start: the whole chain from zero, line ground-referenced
* Every node starts at 0 V (uic); the supply and VOCM ramp from 0 in 10 us; the line's coupling
* capacitors charge through the LNA's R2 + R1 + the source (tau about 0.26 ms).
* First an operating point with the supply up: the live state that the start-up must reach. It is
* shown live by op_cm_err_mv, the worst distance of any OTA's input or output CM from VOCM.
* Then the transient. chain_start.txt holds, against time, for each OTA (lna, eq, bq) its input CM,
* output CM and differential output less their operating-point values, and each bias output
* current over its operating-point value less one. The post step (meas/settle.tcl) reads it:
*   t_start_us  bias currents within 5 % of their final values (the locked row), and
*   t_chain_us  every CM within 20 mV and every differential output within 10 mV of the
*               operating point, and every bias current within 5 % of it (design review F1,
*               second review case 1),
* both from the supply's 90 % (9 us), in the window before the tone. At 2.05 ms a 100 kHz tone
* (100 mVpp differential EMF: 25 mV peak a side, in antiphase) starts; tone_gain_db is its gain over four whole periods after four
* periods of settling, in the same run.
.include ../spice/olf_top.spice
.include inc/line.spice
.include inc/adc.spice
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vocm vocm 0 dc 0.9 pwl(0 0 10u 0.9)
Vsp emfp 0 dc 0 sin(0 25m 100k 2050u)
Vsn emfn 0 dc 0 sin(0 -25m 100k 2050u)
Xline emfp emfn inp inn olf_tb_line
Xtop inp inn outp outn vocm vdd 0 olf_top
Xadc outp outn vocm olf_tb_adc
* KLU, the sparse solver for the extracted chain: about a tenth off a run (not in the noise deck:
* ngspice's .noise fails with it)
.option klu
.control
set wr_singlescale
set wr_vecnames
save emfp emfn outp outn xtop.lna_op xtop.lna_on xtop.eq_op xtop.eq_on xtop.xlna.sum_p xtop.xlna.sum_n xtop.xeq.sum_p xtop.xeq.sum_n xtop.xbq.sum_p xtop.xbq.sum_n v.xtop.vib_lna#branch v.xtop.vib_eq#branch v.xtop.vib_bq#branch
op
let lna_icm = (v(xtop.xlna.sum_p)+v(xtop.xlna.sum_n))/2
let lna_ocm = (v(xtop.lna_op)+v(xtop.lna_on))/2
let lna_od = v(xtop.lna_op)-v(xtop.lna_on)
let eq_icm = (v(xtop.xeq.sum_p)+v(xtop.xeq.sum_n))/2
let eq_ocm = (v(xtop.eq_op)+v(xtop.eq_on))/2
let eq_od = v(xtop.eq_op)-v(xtop.eq_on)
let bq_icm = (v(xtop.xbq.sum_p)+v(xtop.xbq.sum_n))/2
let bq_ocm = (v(outp)+v(outn))/2
let bq_od = v(outp)-v(outn)
let ib1 = i(v.xtop.vib_lna)
let ib2 = i(v.xtop.vib_eq)
let ib3 = i(v.xtop.vib_bq)
let cmerr = vector(6)
let cmerr[0] = abs(lna_icm-0.9)
let cmerr[1] = abs(lna_ocm-0.9)
let cmerr[2] = abs(eq_icm-0.9)
let cmerr[3] = abs(eq_ocm-0.9)
let cmerr[4] = abs(bq_icm-0.9)
let cmerr[5] = abs(bq_ocm-0.9)
let op_cm_err_mv = 1000*vecmax(cmerr)
print op_cm_err_mv
tran 0.2u 2.14m 0 1u uic
let e_lna_icm = (v(xtop.xlna.sum_p)+v(xtop.xlna.sum_n))/2 - op1.lna_icm
let e_lna_ocm = (v(xtop.lna_op)+v(xtop.lna_on))/2 - op1.lna_ocm
let e_lna_od = v(xtop.lna_op)-v(xtop.lna_on) - op1.lna_od
let e_eq_icm = (v(xtop.xeq.sum_p)+v(xtop.xeq.sum_n))/2 - op1.eq_icm
let e_eq_ocm = (v(xtop.eq_op)+v(xtop.eq_on))/2 - op1.eq_ocm
let e_eq_od = v(xtop.eq_op)-v(xtop.eq_on) - op1.eq_od
let e_bq_icm = (v(xtop.xbq.sum_p)+v(xtop.xbq.sum_n))/2 - op1.bq_icm
let e_bq_ocm = (v(outp)+v(outn))/2 - op1.bq_ocm
let e_bq_od = v(outp)-v(outn) - op1.bq_od
let ib_lna = i(v.xtop.vib_lna)
let ib_eq = i(v.xtop.vib_eq)
let ib_bq = i(v.xtop.vib_bq)
let r_ib_lna = ib_lna/op1.ib1 - 1
let r_ib_eq = ib_eq/op1.ib2 - 1
let r_ib_bq = ib_bq/op1.ib3 - 1
wrdata chain_start.txt e_lna_icm e_lna_ocm e_lna_od e_eq_icm e_eq_ocm e_eq_od e_bq_icm e_bq_ocm e_bq_od r_ib_lna r_ib_eq r_ib_bq
let wt = 2*pi*100e3*time
let yc = (v(outp)-v(outn))*cos(wt)
let ys = (v(outp)-v(outn))*sin(wt)
let xc = (v(emfp)-v(emfn))*cos(wt)
let xs = (v(emfp)-v(emfn))*sin(wt)
meas tran yci integ yc from=2090u to=2130u
meas tran ysi integ ys from=2090u to=2130u
meas tran xci integ xc from=2090u to=2130u
meas tran xsi integ xs from=2090u to=2130u
let tone_gain_db = db(sqrt(yci^2+ysi^2)/sqrt(xci^2+xsi^2))
print tone_gain_db
.endc
.end
