* OleLineFront bench part: the ADC input model that loads the chain's output.
* Each side: 0.5 pF to ground (pin and routing), and the 2 pF sampling capacitor through its
* 200 ohm switch resistance to the ADC's common mode (VOCM). The switch resistance is noiseless
* (noisy=0): the ADC's sampling noise is the ADC's budget, not the receiver's input-referred noise.
.subckt olf_tb_adc inp inn vocm
Cpp inp 0 0.5p
Cpn inn 0 0.5p
Rsp inp sp 200 noisy=0
Rsn inn sn 200 noisy=0
Csp sp vocm 2p
Csn sn vocm 2p
.ends olf_tb_adc
