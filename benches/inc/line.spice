* OleLineFront bench part: the line and the board between it and the chip.
* A 100 ohm differential EMF is driven by the deck between emfp/emfn and ground (ground-referenced line).
* Each side: 50 ohm source resistance, then the 100 nF board coupling capacitor to the chip pin.
* The source resistance is noiseless (noisy=0): its 1.3 nV/rtHz is the line's, not the receiver's.
.subckt olf_tb_line emfp emfn pinp pinn
Rsp emfp cp 50 noisy=0
Rsn emfn cn 50 noisy=0
Ccp cp pinp 100n
Ccn cn pinn 100n
.ends olf_tb_line
