* OleLineFront bench part: the loop probes and their analyses, for the loop_* decks.
* The deck names the OTA under test Xota (with cmprobe={cmi}), its outputs oa_p/oa_n, and the
* network side of the break xp/xn (where its feedback network and its next stage hang).
* Differential loop: Tian's method with differential injection, a 0 V source in series in each
* output line (+1/2 on p, -1/2 on n) and a current into the network side of each; two AC runs:
*   tv = -v_dm(amplifier side)/v_dm(network side)        (voltage injection)
*   ti = i_dm(into the amplifier side)/i_dm(into the network side)   (current injection)
*   T  = (tv ti - 1)/(tv + ti + 2)
* (checked on an ideal fully differential single-pole loop, where it gives the analytic return
* ratio exactly). Common-mode loop: voltage injection at the CM error pair's gate inside the OTA,
* placed by meas/loopbench.tcl: T = -v(cms)/v(cms_inj).
.param vi=1 ii=0 cmi=0
Vip xp oa_p dc 0 ac {vi/2}
Vin xn oa_n dc 0 ac {vi/2} 180
Iip 0 xp dc 0 ac {ii/2}
Iin 0 xn dc 0 ac {ii/2} 180
* KLU, the sparse solver for the extracted chain: about a tenth off a run (not in the noise deck:
* ngspice's .noise fails with it)
.option klu
.control
set wr_singlescale
set wr_vecnames
* The loop is linearised about the live operating point or not at all: the all-low state (outputs
* near 0.6 V, tail off) also gives a |T| that crosses 1, at a kHz and with a false margin. The OTA's
* output CM must sit within 50 mV of VOCM (the chain's live point holds 16 mV at worst), else the
* run fails on this Error line (meas/loopbench.tcl reads the log).
op
let op_ocm_err_mv = 1000*abs((v(oa_p)+v(oa_n))/2 - v(vocm))
print op_ocm_err_mv
if op_ocm_err_mv > 50
  echo "Error: the loop's operating point is not the live one: the OTA's output CM sits $&op_ocm_err_mv mV from VOCM"
end
* one circuit for the three runs: each injection turned on and off by its sources' AC magnitude
* (a reset would load and solve the whole circuit again, about a third of the run's time)
ac dec 40 1k 2g
let tv = -(v(oa_p)-v(oa_n))/(v(xp)-v(xn))
alter @Vip[acmag] = 0
alter @Vin[acmag] = 0
alter @Iip[acmag] = 0.5
alter @Iin[acmag] = 0.5
ac dec 40 1k 2g
let iy = (i(Vip)-i(Vin))/2
let ti = iy/(0.5-iy)
let tva = ac1.tv
let tdm = (tva*ti-1)/(tva+ti+2)
let tdm_re = real(tdm)
let tdm_im = imag(tdm)
wrdata loop_dm.txt tdm_re tdm_im
alter @Iip[acmag] = 0
alter @Iin[acmag] = 0
alter @v.xota.vcmprobe[acmag] = 1
ac dec 40 1k 2g
let tcm = -v(xota.cms)/v(xota.cms_inj)
let tcm_re = real(tcm)
let tcm_im = imag(tcm)
wrdata loop_cm.txt tcm_re tcm_im
.endc
