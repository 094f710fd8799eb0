* a case deck with a .lib line, which loopbench.tcl refuses
.lib /x/models.lib tt
R1 a 0 1k
