* OleLineFront bench headroom: the saturation margin (vds - vdsat) of the devices that the third
* design review found near their edge: the bias's output legs (cascode Mco and mirror Mo of each of
* its three outputs) and each OTA's CM sense pair (MC1 on the sensed CM, MC2 on VOCM), at the chain's
* operating point. Prints, in mV, the least margin of each group: bias_sat_mv, cms_lna_mv, cms_eq_mv,
* cms_bq_mv.
* The devices are probed by their schematic names, so this deck runs on schematics only: it is a
* bench of `make crossings` (benches/crossings.tcl), which simulates every cell from its schematic,
* not of the configurations that simulate the drawn LNA core's extraction.
.include inc/chain.spice
Vsp emfp 0 0
Vsn emfn 0 0
.control
op
let b1 = @m.xtop.xbias.xmco_lna.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xbias.xmco_lna.msky130_fd_pr__nfet_01v8[vdsat]
let b2 = @m.xtop.xbias.xmco_eq.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xbias.xmco_eq.msky130_fd_pr__nfet_01v8[vdsat]
let b3 = @m.xtop.xbias.xmco_bq.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xbias.xmco_bq.msky130_fd_pr__nfet_01v8[vdsat]
let b4 = @m.xtop.xbias.xmo_lna.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xbias.xmo_lna.msky130_fd_pr__nfet_01v8[vdsat]
let b5 = @m.xtop.xbias.xmo_eq.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xbias.xmo_eq.msky130_fd_pr__nfet_01v8[vdsat]
let b6 = @m.xtop.xbias.xmo_bq.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xbias.xmo_bq.msky130_fd_pr__nfet_01v8[vdsat]
let bias_sat_mv = 1e3*min(min(min(b1, b2), min(b3, b4)), min(b5, b6))
let l1 = @m.xtop.xlna.xota.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xlna.xota.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
let l2 = @m.xtop.xlna.xota.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xlna.xota.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
let cms_lna_mv = 1e3*min(l1, l2)
let e1 = @m.xtop.xeq.xota.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xeq.xota.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
let e2 = @m.xtop.xeq.xota.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xeq.xota.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
let cms_eq_mv = 1e3*min(e1, e2)
let q1 = @m.xtop.xbq.xota.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xbq.xota.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
let q2 = @m.xtop.xbq.xota.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xbq.xota.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
let cms_bq_mv = 1e3*min(q1, q2)
print b1 b2 b3 b4 b5 b6 l1 l2 e1 e2 q1 q2
print bias_sat_mv cms_lna_mv cms_eq_mv cms_bq_mv
.endc
.end
