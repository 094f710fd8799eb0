* OleLineFront bench cm_tone_5pct: line common mode, the coupling pair 5 % apart (design review K1)
* The bench cm_tone (benches/cm_tone.sp: its tones, their phases, its record and post step) with the
* board's coupling capacitors at 100 nF (side p) and 95 nF (side n), the tolerance the datasheet asks
* of the pair. The LNA's common-mode input impedance is R1 + R2 a side (about 2.7 kohm), so the pair's
* difference turns the line's common mode into a differential input at 50 kHz, which the chain then
* gains as a signal. Its record and figures are cm_tone's, by the same post step.
.include cm_tone.sp
* side n 5 % low: given after the line model's default, so it is the one ngspice takes
.param line_cn=95n
.end
