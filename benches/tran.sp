* OleLineFront bench tran: the whole chain in a transient run, an idle window then a 100 kHz tone
* The chain is wired as olf_top wires it, but each block has its own supply source (all {vdd}), so
* that each OTA's supply current is printed (design review F6, F7): i_lna_ma, i_eq_ma, i_bq_ma,
* i_bias_ma; power_mw is their sum times vdd over the idle window (5 to 20 us). The tone (100 mVpp
* differential EMF) starts at 20 us; gain_db is a single-bin DFT of output over EMF across four
* whole periods after four periods of settling.
.include ../spice/olf_lna.spice
.include ../spice/olf_eq.spice
.include ../spice/olf_bq.spice
.include inc/line.spice
.include inc/adc.spice
Vd_bias vd_bias 0 {vdd}
Vd_lna vd_lna 0 {vdd}
Vd_eq vd_eq 0 {vdd}
Vd_bq vd_bq 0 {vdd}
Vocm vocm 0 0.9
Vsp emfp 0 dc 0 sin(0 25m 100k 20u)
Vsn emfn 0 dc 0 sin(0 -25m 100k 20u)
Xline emfp emfn inp inn olf_tb_line
Xbias vd_bias 0 ib_lna ib_eq ib_bq olf_bias
Xlna inp inn lna_op lna_on vocm ib_lna vd_lna 0 olf_lna
Xeq lna_op lna_on eq_op eq_on vocm ib_eq vd_eq 0 olf_eq
Xbq eq_op eq_on outp outn vocm ib_bq vd_bq 0 olf_bq
Xadc outp outn vocm olf_tb_adc
* Newton's starting point near the live operating point (benches/inc/chain.spice says why)
.nodeset v(xlna.sum_p)=0.9 v(xlna.sum_n)=0.9 v(lna_op)=0.9 v(lna_on)=0.9 v(xeq.sum_p)=0.9 v(xeq.sum_n)=0.9
+ v(eq_op)=0.9 v(eq_on)=0.9 v(xbq.sum_p)=0.9 v(xbq.sum_n)=0.9 v(outp)=0.9 v(outn)=0.9
.include inc/start/lna_xlna.spice
.include inc/start/flt_xeq.spice
.include inc/start/flt_xbq.spice
.include inc/start/bias.spice
* KLU, the sparse solver for the extracted chain: about a tenth off a run (not in the noise deck:
* ngspice's .noise fails with it)
.option klu
.control
tran 50n 100u 0 100n
meas tran ibias avg i(Vd_bias) from=5u to=20u
meas tran ilna avg i(Vd_lna) from=5u to=20u
meas tran ieq avg i(Vd_eq) from=5u to=20u
meas tran ibq avg i(Vd_bq) from=5u to=20u
let i_bias_ma = -1000*ibias
let i_lna_ma = -1000*ilna
let i_eq_ma = -1000*ieq
let i_bq_ma = -1000*ibq
let power_mw = (i_bias_ma+i_lna_ma+i_eq_ma+i_bq_ma)*v(vd_lna)[0]
* single-bin DFT at the tone over 60..100 us (four periods)
let wt = 2*pi*100e3*time
let yc = (v(outp)-v(outn))*cos(wt)
let ys = (v(outp)-v(outn))*sin(wt)
let xc = (v(emfp)-v(emfn))*cos(wt)
let xs = (v(emfp)-v(emfn))*sin(wt)
meas tran yci integ yc from=60u to=100u
meas tran ysi integ ys from=60u to=100u
meas tran xci integ xc from=60u to=100u
meas tran xsi integ xs from=60u to=100u
let gain_db = db(sqrt(yci^2+ysi^2)/sqrt(xci^2+xsi^2))
print power_mw i_lna_ma i_eq_ma i_bq_ma i_bias_ma gain_db
.endc
.end
