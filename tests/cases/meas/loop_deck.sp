* Known-answer case for meas/loopbench.tcl: a deck's title line, then its body
.include inc_here.spice
.include /dev/null
R1 a 0 1k
.end
