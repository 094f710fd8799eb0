* OleLineFront bench part: the line and the board between it and the chip.
* A 100 ohm differential EMF is driven by the deck between emfp/emfn and ground (ground-referenced line).
* Each side: 50 ohm source resistance, then the board's coupling capacitor to the chip pin.
* The source resistance is noiseless (noisy=0): its 1.3 nV/rtHz is the line's, not the receiver's.
* The coupling pair: line_cp (side p), line_cn (side n), 100 nF each. A deck that gives either
* again after including this file sets the pair (ngspice takes the last .param), as cm_tone_5pct does.
.param line_cp=100n line_cn=100n
.subckt olf_tb_line emfp emfn pinp pinn
Rsp emfp cp 50 noisy=0
Rsn emfn cn 50 noisy=0
Ccp cp pinp {line_cp}
Ccn cn pinn {line_cn}
.ends olf_tb_line
