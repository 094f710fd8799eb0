* known-answer case for meas/matching.tcl, typed in by hand: quad_centred.ext as a netlist (4 fingers a side)
.subckt olf_ota_lna inp inn outp outn vocm ibias vdd vss
X0 x1 inp tail vss sky130_fd_pr__nfet_01v8 w=50 l=1
X1 x1 inp tail vss sky130_fd_pr__nfet_01v8 w=50 l=1
X2 x1 inp tail vss sky130_fd_pr__nfet_01v8 w=50 l=1
X3 x1 inp tail vss sky130_fd_pr__nfet_01v8 w=50 l=1
X4 x1 inn tail vss sky130_fd_pr__nfet_01v8 w=50 l=1
X5 x1 inn tail vss sky130_fd_pr__nfet_01v8 w=50 l=1
X6 x1 inn tail vss sky130_fd_pr__nfet_01v8 w=50 l=1
X7 x1 inn tail vss sky130_fd_pr__nfet_01v8 w=50 l=1
Xd1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=50 l=1
X8 cms outp vss sky130_fd_pr__res_high_po w=1.5 l=31
.ends
