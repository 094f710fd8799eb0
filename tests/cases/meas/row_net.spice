* known-answer case for meas/matching.tcl, typed in by hand: row_mirror.ext as a netlist (4 units a side, 2 dummies)
.subckt olf_lna_fb inp inn sum_p sum_n oa_p oa_n vss r2p1 r2n1
X0 vss vss vss sky130_fd_pr__res_high_po w=5.7 l=7.55
X1 inp sum_p vss sky130_fd_pr__res_high_po w=5.7 l=7.55
X2 inn sum_n vss sky130_fd_pr__res_high_po w=5.7 l=7.55
X3 sum_n r2n1 vss sky130_fd_pr__res_high_po w=5.7 l=7.55
X4 sum_p r2p1 vss sky130_fd_pr__res_high_po w=5.7 l=7.55
X5 r2p1 oa_n vss sky130_fd_pr__res_high_po w=5.7 l=7.55
X6 r2n1 oa_p vss sky130_fd_pr__res_high_po w=5.7 l=7.55
X7 r2n1 oa_p vss sky130_fd_pr__res_high_po w=5.7 l=7.55
X8 r2p1 oa_n vss sky130_fd_pr__res_high_po w=5.7 l=7.55
X9 vss vss vss sky130_fd_pr__res_high_po w=5.7 l=7.55
XC1 sum_p oa_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
