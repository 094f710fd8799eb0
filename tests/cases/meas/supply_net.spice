* known-answer netlist for meas/supply.tcl's -netlist check, written for its test: the ports of the
* rings in supply_closed.cif.txt (vss and vdd), and a cell with a port that the case does not label
.subckt case vss vdd
R1 vss vdd 1k
.ends
.subckt case_more vss vdd out
R1 vss out 1k
.ends
