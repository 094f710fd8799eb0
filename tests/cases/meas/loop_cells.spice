* Known-answer case for meas/loopbench.tcl: two OTA-like cells, typed in by hand.
* olf_ota_case: the CM error pair's sense gate (XM5) is on cms, on a continued line; XM6's drain
* is on cms and must stay; XRs1 ends on cms and must stay.
.subckt olf_ota_case inp inn outp outn vocm ibias vdd vss
XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8 L=1 W=4
XM5 e1 cms
+ et vss sky130_fd_pr__nfet_01v8 L=1 W=2
XM6 cms vocm et vss sky130_fd_pr__nfet_01v8 L=1 W=2
XRs1 outp cms vss sky130_fd_pr__res_high_po W=1.41 L=40
.ends olf_ota_case
* olf_other: a gate on cms in another cell, which must not move
.subckt olf_other a cms vss
XM9 a cms vss vss sky130_fd_pr__nfet_01v8 L=1 W=2
.ends olf_other
* olf_nocms: no gate on cms
.subckt olf_nocms a b vss
XM8 cms a b vss sky130_fd_pr__nfet_01v8 L=1 W=2
.ends olf_nocms
