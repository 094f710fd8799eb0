# OleLineFront: datasheet

2026-12-25. The electrical characteristics come from the CI run of commit e7e0bc3 (section 5),
the first with every leaf cell drawn and every chain row simulated on their extractions; the
typical curves from `make datasheet` at commit 033eb5d, on the same cells, and the HD3 curve from
`make records` at commit 6352ae8 (section 6); every figure says which.

## 1. What the IP is

OleLineFront is the fully differential receive front end of an ADSL modem chip, on SKY130 at
1.8 V. It takes the line (100 ohm differential, through the board's coupling capacitors) and
drives the chip's DC-coupled ADC:

- a low-noise amplifier: inverting resistive feedback, 11.75 dB from the line's EMF at tt
  (R2/(R1 + 50 ohm) = 3.87), with Cf (8.1 pF a side) across R2;
- an active-RC shelf equalizer: 0 dB at low frequency, 6.2 dB of boost at 1 MHz against line loss;
- an active-RC multiple-feedback lowpass biquad: 0 dB at DC, -3 dB at 1.43 MHz at tt;
- three two-stage Miller-compensated fully differential OTAs with resistive-sensing common-mode
  feedback (one for the LNA, one cell for both filters);
- a constant-gm bias with its own start-up; no bias pin.

In all: 12.0 dB from the line's EMF to the ADC input at 100 kHz, 15 nV/rtHz at most at 200 kHz
(input-referred), 7.2 mW at tt. Every resistor is the kit's res_high_po and every capacitor its
cap_mim_m3_1; the gains are ratios of one unit resistor in each block. Every leaf cell is drawn,
DRC-clean and LVS-matched: the LNA core (its OTA olf_ota_lna and its feedback network olf_lna_fb),
the filter OTA (olf_ota_flt, one cell for both filters) and the bias (olf_bias); every CI figure
of the chain in section 5 is simulated on their extractions. The filters' resistor and capacitor
networks are the kit's devices in the SPICE levels above the leaves, not drawn yet, and the IP is
not yet one macro (section 9). A Verilog-A model of the OTA comes with it (section 7), fed at each
corner from the OTAs' own figures, for the runs that are too long on transistors.

## 2. Block diagram

```
 line (board)                                    olf_top
 100 ohm diff EMF,  +----------------------------------------------------------------+
 50 ohm a side,     |  olf_lna               olf_eq                 olf_bq             |
 100 nF a side ---->| inp  -R2/R1           shelf: 0 dB LF,        MFB lowpass,     outp|---> ADC input
                    | inn  (x3.87, Cf       6.2 dB at 1 MHz  --->  0 dB DC,         outn|     (0.5 pF to gnd,
                    |      across R2)  -->  (Rb||Cb in Rin)        1.43 MHz, Q 0.65     |      2 pF via 200 ohm
                    |  olf_ota_lna           olf_ota_flt            olf_ota_flt        |      to VOCM, a side)
                    |  olf_lna_fb                                                      |
                    |      ^ ib_lna              ^ ib_eq                ^ ib_bq         |
                    |      +--------- olf_bias (constant-gm + start-up) ---------+     |
                    |  vocm --> the three OTAs' CM error pairs (gates only)            |
                    +----------------------------------------------------------------+
                       vdd 1.71 to 1.89 V, vss
```

Polarity: the LNA inverts and the equalizer and the biquad do not, so the chain inverts:
v(outp) - v(outn) is in antiphase with the line's differential EMF (-176.6 degrees at 100 kHz,
tt: a one-point .ac of the deck of `make datasheet`'s curve_ac at tt, commit 033eb5d, every leaf
extracted, 2026-12-25). Swap outp and outn at the ADC if the ADC needs the line's sign.

## 3. Pins

olf_top's ports, in order: inp inn outp outn vocm vdd vss. The nets inside (lna_op/lna_on,
eq_op/eq_on, ib_lna/ib_eq/ib_bq, and R2's taps r2p1..r2n4 of olf_lna_fb, left open for a later
gain step) are not pins.

| Pin | Direction | DC level | Driven by | Notes |
|---|---|---|---|---|
| inp, inn | analog in | VOCM (0.9 V), set by the IP: the LNA's summing nodes sit at VOCM and R1 carries no DC | the line, through the board's 100 nF coupling capacitor a side | about 500 ohm a side into the LNA's virtual ground (R1, one 503 ohm unit at tt; moves with the kit's res_high_po corner, about +14/-15 %), so about 1 kohm differential. Line common mode: a 0.2 V pk tone at 50 kHz on both EMFs leaves every product at -64.4 dBc or under at every corner (cm_tone, CI run); the largest product reaches -55 dBc at 0.306 V pk on each EMF at the worst crossing (sf, passives low, 1.71 V, -40 C; schematic). Stable with the line unplugged (2 pF a pin to ground): section 5, Stability |
| outp, outn | analog out | VOCM (0.9 V); the operating point's CM within 19.2 mV of it at the worst corner (chain_start_live, CI run) | the biquad's OTA (olf_ota_flt), class-A second stage | 1 Vpp differential at full scale, 0.65 to 1.15 V a side; load as in section 4 |
| vocm | analog in | 0.9 V | the ADC's common-mode output | the reference of the three OTAs' common-mode loops: gates of one device in each CM error pair, no DC current; about 100 um2 of gate in all (W x L: 20 + 40 + 40 um2), under 1 pF (hand estimate, not simulated) |
| vdd | supply | 1.71 to 1.89 V | the chip's 1.8 V analog supply | 7.208 mW at tt and no signal, so 4.0 mA (CI run: power row) |
| vss | ground | 0 V | the chip's analog ground | also the substrate taps of the drawn cells |

### The drawn cells' pins

Each of the four drawn cells has every port as a pin shape on the cell's edge, in the schematic's
port order (a Magic port each). An OTA's inputs are its feedback network's summing nodes and its
outputs the network's oa_p/oa_n, as olf_lna, olf_eq and olf_bq wire them; olf_bias's outputs feed
the three OTAs' ibias pins (ib_lna, ib_eq, ib_bq), each through a 0 V source at olf_top's level
where the benches read its current. No pin of these cells is a pin of olf_top. The inner nets that
the benches probe (the first-stage outputs, cms, the bias's inner nodes) are labelled on their
metal inside the cells; they are not pins.

| Cell (drawn size) | Pin | Layer | Where on the edge |
|---|---|---|---|
| olf_ota_lna (171.8 x 185.25 um) | inp, inn | metal3, 1 um wide | top edge: the top ends of the input lanes, inp's on the left side, inn's on the right |
| | outp, outn | metal3, 1 um wide | top edge: the top ends of the output lanes, outp's on the left, outn's on the right |
| | ibias | metal3, 1 um wide | top edge: the top end of its lane, on the left |
| | vocm | metal4, 0.6 um wide | top edge |
| | vdd | metal2, 2.4 um wide | left and right edges: both ends of the vdd rail (the top bar of the PMOS row's n+ ring, metal1 under metal2) |
| | vss | metal1 | bottom edge: the bottom rail, the width of the vss frame |
| olf_lna_fb (155.3 x 150.4 um) | inp, sum_p, oa_n, r2p1..r2p4 (side p) | metal2, 2 um wide | left edge: the left ends of side p's tracks, in the channels above and below the resistor row |
| | inn, sum_n, oa_p, r2n1..r2n4 (side n) | metal2, 2 um wide | right edge: the right ends of side n's tracks (side n is side p turned 180 degrees) |
| | vss | metal1 | left edge, on the row's centre line (the same metal1 runs out to the right edge too) |
| olf_ota_flt (153.0 x 166.6 um) | inp, inn | metal3, 1 um wide | top edge: the top ends of the input lanes, the innermost lanes outside the vss frame, inp's on the left, inn's on the right |
| | outp, outn | metal3, 1 um wide | top edge: the top ends of the output lanes, the outermost, outp's at the left edge, outn's at the right edge |
| | ibias | metal3, 1 um wide | top edge: the top end of its lane, on the left, between inp's and outp's lanes |
| | vocm | metal4, 0.6 um wide | top edge, 18.65 um right of the cell's centre line |
| | vdd | metal2, 2.4 um wide | left and right edges: both ends of the vdd rail (the top rail of the PMOS rows, the top bar of their n+ ring, metal1 under metal2) |
| | vss | metal1 | bottom edge: the bottom rail, the width of the vss frame (138.6 um) |
| olf_bias (54.79 x 47.30 um) | vdd | metal1, 1 um | top edge: the vdd rail (the top bar of the PMOS row's n+ ring), the cell's whole width |
| | vss | metal1, 1 um | bottom edge: the vss rail (p+ tap under metal1), the cell's whole width |
| | ib_lna, ib_eq, ib_bq | metal3, 0.4 um wide | top edge: the top ends of their lanes, in the cell's left quarter, 5.85, 11.05 and 13.65 um from the left edge |

Each track of olf_lna_fb runs the whole row, so the later gain step's switches can reach every
tap and summing node from either end. R2's taps r2p1..r2n4 are left open in olf_lna.

## 4. Operating conditions

Every figure in section 5 holds under these conditions; none was simulated outside them.

| Condition | Value | Notes |
|---|---|---|
| Supply vdd | 1.71 to 1.89 V | 1.8 V typical |
| Temperature | -40 to 85 C | |
| Process | the kit's tt, ss and ff, with its res_high_po and cap_mim_m3_1 moving together low or high | the corners in section 5; sf and fs only at the crossings (OleLineFront: the crossings, and design notes, sections 19 and 20; every cell from its schematic) |
| VOCM | 0.9 V, from the ADC | ideal source in every bench; ramped with the supply from zero in the start-up benches |
| Line | 100 ohm differential EMF, 50 ohm a side, ground-referenced | its 50 ohm is counted in the LNA's gain (R1 includes it) |
| Line common mode | a 0.2 V pk tone at 50 kHz on both EMFs for the cm_tone row; its -55 dBc point at 0.306 V pk at the worst crossing | ground-referenced; only a 50 kHz tone was simulated |
| Line unplugged | 2 pF from each input pin to ground | the loop_lna_open rows: the LNA's loops stay stable (section 5) |
| Coupling capacitors | 100 nF a side, on the board | set the input high-pass (about 3 kHz) and the power-up time (section 8) |
| ADC load, each side | 0.5 pF to ground (pin and routing), and 2 pF through 200 ohm to VOCM (the sampling capacitor and its switch) | a linear model: the sampling switch's charge kick is not simulated |
| Output level | up to 1 Vpp differential at the ADC input | the level of the HD3 and cm_tone rows |

## 5. Electrical characteristics

Source of each figure:
- **extracted**: the whole chain with all four leaf cells simulated from their Magic extractions:
  olf_lna_fb with its wires' resistance and capacitance, olf_ota_lna, olf_ota_flt (in both
  filters) and olf_bias with their wiring capacitance. The filters' resistor and capacitor
  networks are the kit's devices in the SPICE levels above the leaves (olf_eq, olf_bq), not drawn
  yet (section 9). signoff's word for these rows is "met" (no longer "met on the schematic").
- **drawn cells**: a check on the drawn geometry.
- **model**: the Verilog-A OTA model (section 7), fed at each corner by the bench `model` from
  the OTAs' own figures (their extractions, in the CI run), in the chain with the same passives,
  line and ADC load.
- **schematic**: every cell from its schematic, in a scratch configuration with the project's and
  the locked rows (OleLineFront: design notes, section 20); the run is named in the row.
- **make datasheet**: the curve runs of section 6, at commit 033eb5d, on the same cells as
  extracted (no row holds these figures).

The run, unless a row says otherwise: the CI run of commit e7e0bc3, `.ci/run` (the project's
`make test`: the measurement and deck tests, the netlists, the layouts and the model, then
`signoff run` of its four configurations) on a clean clone with an empty HOME, 2026-12-25, 16 min
45 s on 8 cores (107.1 CPU-minutes, user and system), read from signoff's tables and per-corner
values of each run. The chain's configuration (olelinefront) ended SIGNOFF OPEN, with only its
pending rows open (section 9); the drawn blocks' own configurations, olf_lna (the LNA core),
olf_flt (the filter OTA) and olf_bias (the bias), each ended SIGNOFF PASS. Every planted fault was
caught: flt_cc_row (the filter OTA's Miller capacitors at 2 of their 6 units, in the schematic and
the layout script) by the chain's model_pm_bq, bias_startup_leg by olf_bias's bias_live, quad_swap
(a sub-row of the LNA's input quad out of order in the layout) by olf_lna's pair_centroid. The loop
benches give the same figures on commit 033eb5d, which changes only how they switch their
injections. Min and Max are the least and the greatest over the corners tt (tt, 1.8 V, 27 C),
slow_cold (ss, 1.71 V, -40 C, passives high), fast_hot (ff, 1.89 V, 85 C, passives low), slow_lowrc
(ss, 1.89 V, -40 C, passives low) and fast_highrc (ff, 1.71 V, 85 C, passives high), at the
temperatures and supplies each row adds; the drawn blocks' own configurations run tt, slow_cold and
fast_hot. Mismatch rows are over 40 fixed-seed samples at tt. Typ is the tt figure; "-" where the
row has none at 27 C (the loop and noise rows run at -40 and 85 C) or is taken over mismatch
samples. "Worst at" is where the figure comes closest to its limit.

### Transfer

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Worst at | Source |
|---|---|---|---|---|---|---|---|---|
| Gain, line EMF to ADC input | 100 kHz, .ac | 11.679 | 11.966 | 12.274 | 11.5 to 12.5 | dB | slow_lowrc | extracted |
| Gain, 100 kHz tone, transient | 100 mVpp differential EMF, every corner | 11.673 | 11.961 | 12.27 | 11.5 to 12.5 | dB | slow_lowrc | extracted |
| Gain under mismatch | 100 kHz, 40 samples, tt | 11.848 | - | 12.054 | 11.5 to 12.5 | dB | sample 10 | extracted |
| Gain right after a start from zero | 100 kHz tone at 2.05 ms, same run as the start-up | 11.681 | 11.972 | 12.281 | 11.5 to 12.5 | dB | slow_lowrc | extracted |
| Biquad -3 dB frequency | biquad output over biquad input, in the chain | 1.1037 | 1.4263 | 1.8932 | 1.1 to 1.9 | MHz | fast_highrc | extracted |
| Biquad -3 dB frequency, range crossings | -40 and 85 C, 1.71 and 1.89 V, at every corner | 1.1037 | - | 1.8932 | 1.1 to 1.9 | MHz | fast_highrc, 85 C, 1.71 V | extracted |
| Biquad -3 dB frequency under mismatch | 40 samples, tt | 1.4198 | - | 1.4333 | 1.1 to 1.9 | MHz | sample 26 | extracted |
| Third harmonic | 1 Vpp differential output, 200 kHz | -85.073 | -80.252 | -74.634 | at most -55 | dBc | slow_cold | extracted |
| Third harmonic, worst over 50 kHz to 1 MHz | 1 Vpp differential output; tt, slow_cold, fast_hot | -76.5 | -76.5 | -70.1 | (no row) | dBc | slow_cold, 1 MHz | model (`make records` at commit 6352ae8 with the records' model-chain fix then uncommitted, committed as 0d2410d; the model fed from that commit's cells, before the filter OTA and the bias were drawn) |
| Missing-tone power ratio | 28 tones, 138 kHz to 1.104 MHz, one left empty at 621 kHz, 0.98 Vpp out, crest factor 2.35; tt, slow_cold, fast_hot | 76.1 | 116.6 | 116.6 | (no row) | dB | slow_cold | model (`make records`, as above); transistors 93.5 / 79.8 / 92.5 dB at tt / slow_cold / fast_hot in the same runs, on that commit's cells |
| Equalizer boost | equalizer output over its input, 1 MHz; tt, slow_cold, fast_hot | 5.50 | 6.24 | 6.73 | (no row) | dB | - | make datasheet (033eb5d) |
| Chain gain at 1 MHz | tt, slow_cold, fast_hot | 16.19 | 16.73 | 16.73 | (no row) | dB | - | make datasheet (033eb5d) |
| Input high-pass, -3 dB from the 100 kHz gain | 100 nF coupling; tt, slow_cold, fast_hot | 2.89 | 3.03 | 3.29 | (no row) | kHz | - | make datasheet (033eb5d) |
| Upper -3 dB, from the 100 kHz gain | whole chain; tt, slow_cold, fast_hot | 1.91 | 2.43 | 3.16 | (no row) | MHz | - | make datasheet (033eb5d) |

The "make datasheet" rows are read off the curves of section 6 at tt / slow_cold / fast_hot
(interpolated in log frequency): equalizer boost 6.24 / 6.73 / 5.50 dB; chain gain at 1 MHz
16.73 / 16.19 / 16.50 dB; input high-pass 3.03 / 2.89 / 3.29 kHz; upper -3 dB 2.43 / 1.91 /
3.16 MHz. The equalizer's lift at 100 kHz, inside the gain figure, is 0.30 / 0.46 / 0.18 dB.
Those runs are of commit 033eb5d, whose circuits are the CI run's (it changes only the loop
benches' probe); no row of the CI run holds these figures.

### Noise and offset

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Worst at | Source |
|---|---|---|---|---|---|---|---|---|
| Input-referred noise density | 200 kHz, referred to the line's EMF, .noise; -40 and 85 C at every corner | 9.1939 | - | 12.228 | at most 15 | nV/rtHz | fast_highrc, 85 C | extracted |
| Input-referred noise density | 25 kHz / 1.104 MHz, tt, 27 C | - | 15.3 / 8.7 | - | (no row) | nV/rtHz | - | make datasheet (033eb5d) |
| Input-referred noise density at the downstream band's low edge | 138 kHz; -40 and 85 C at every corner (tt: 10.150 at -40 C, 12.516 at 85 C) | 9.6932 | - | 12.995 | (no row) | nV/rtHz | fast_highrc, 85 C | extracted: the noise bench's second figure, vn_138k_nv, printed in the same run |
| Untrimmed input-referred offset, sigma | differential output DC over the passband gain, 40 samples, tt | - | 0.191 | - | at most 3 (stretch: at most 1.5) | mV | tt | extracted |
| CMRR | 100 kHz, CM source on the line, 40 samples, tt | 51.775 | - | 87.083 | at least 60 (stretch) | dB | sample 2 | extracted: **missed**, 16 of 40 samples under 60, section 9 |
| CMRR with no mismatch | 100 kHz, CM source on the line; the drawn cells' own asymmetry, their wiring included, every corner | 130.41 | 133.56 | 136.86 | at least 80 | dB | slow_cold | extracted |

The line's 50 ohm resistors and the ADC's switch resistance are noiseless in the noise bench:
their noise is the line's and the ADC's. Over the downstream band (138 kHz to 1.104 MHz) the
density is highest at the band's low edge in every curve of Figure 4 (tt at -40, 27 and 85 C,
and fast_highrc, 85 C), where the OTAs' flicker noise still adds to the white: at 138 kHz the
noise bench reads 13.0 nV/rtHz at worst, at fast_highrc, 85 C. Below the band it rises further,
and at fast_highrc, 85 C it passes 15 nV/rtHz under about 52 kHz (17.2 at 25 kHz; Figure 4),
mostly the filter OTAs' NMOS input pairs (W 960, L 2) in flicker (design review K2): outside the
band the chip receives, and under the noise row's 15 nV/rtHz at 200 kHz. The offset is
input-referred; at the ADC input it is about four times as much (the passband gain, 3.96 at tt).

### Common mode, power-up, power

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Worst at | Source |
|---|---|---|---|---|---|---|---|---|
| Every OTA's input and output CM from VOCM | operating point reached by the start from zero | 8.5124 | 8.6755 | 19.234 | at most 30 | mV | slow_lowrc | extracted |
| The same under mismatch | offset bench's operating point, 40 samples, tt | 5.4928 | - | 22.313 | at most 30 | mV | sample 7 | extracted |
| Largest product under line common mode | 1 Vpp differential output at 200 kHz, a 0.2 V pk CM tone at 50 kHz on both EMFs; the sidebands at 200 kHz +- k x 50 kHz, the tones' harmonics, 50 kHz to 1.1 MHz | -71.773 | -69.084 | -64.399 | at most -55 | dBc | slow_cold | extracted |
| The same with the board's coupling pair 5 % apart (cm_tone_5pct) | as above, with 100 and 95 nF in place of 100 and 100 nF (section 8) | -61.535 | -60.326 | -58.999 | at most -55 | dBc | slow_lowrc | extracted |
| Line common-mode range | the CM tone on each EMF at which that product reaches -55 dBc, at the worst crossing | 0.306 | - | - | (no row) | V pk | sf, passives low, 1.71 V, -40 C | schematic: `signoff sim build/h_lna/sch.toml cm_tone --corner C --samples 0 --at acm=A`, A from 0.28 to 0.34 V, 2026-12-25 (about 0.313 V at sf, passives high) |
| Bias start-up | from the supply's 90 % (ramp 0 to vdd in 10 us, every node at 0 V, chain attached) until every bias output is within 5 % of its final value | 0 | 0 | 0 | at most 20 | us | - | extracted |
| Bias output current at the start-up window's end | the least of the three, 60 us | 7.0153 | 10.0 | 14.173 | at least 5 | uA | slow_cold | extracted |
| Bias start-up, the drawn bias's own configuration (olf_bias) | as above; tt, slow_cold, fast_hot | 0 | 0 | 0 | at most 20 | us | - | extracted (olf_bias's `signoff run`) |
| Bias output current at the window's end, the drawn bias's own configuration (bias_live) | the least of the three, 60 us; tt, slow_cold, fast_hot | 7.0153 | 10.0 | 14.173 | at least 5 | uA | slow_cold | extracted (olf_bias's `signoff run`) |
| Chain start-up from zero | line ground-referenced, supply ramped in 10 us; from the supply's 90 % until every OTA's input and output CM stays within 20 mV, each differential output within 10 mV and each bias current within 5 % of the live operating point | 1083.2 | 1253.6 | 1418.4 | at most 2000 | us | fast_highrc | extracted |
| Supply power | no signal, averaged over a transient window, tt only | - | 7.208 | - | at most 8 | mW | tt | extracted |

A bias start-up of 0 us means that every output was within 5 % before the supply reached 90 %.
The bias's own configuration runs the same start-up bench, the whole chain attached, and carries
the bias's planted fault (the start-up device Minj with its drain on nbias in place of pbias, in
the schematic and the layout script alike), which its bias_live row caught in the same run. The
line common-mode range is a swept figure, not a row of the CI run, from before the filter OTA and
the bias were drawn: at the worst crossing the largest product read -56.78 / -55.43 / -55.07 /
-54.71 / -53.96 / -52.32 dBc at 0.28 / 0.30 / 0.305 / 0.31 / 0.32 / 0.34 V pk (OleLineFront:
design notes, section 20).

### Supply rejection

A 1 V ac tone on vdd, the line's EMFs quiet and VOCM ideal; the output common mode and the
differential output at the ADC input, in dB of the tone (the rejection is its negative). Bench
curve_psr of `make datasheet` (Figure 9), at tt on 2026-12-25, at commit 033eb5d, every leaf
extracted: `signoff sim build/datasheet/curves.toml curve_psr --corner tt --samples 0`, and again
with `--samples 3` (signoff's fixed mismatch seeds 1 to 3).

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Worst at | Source |
|---|---|---|---|---|---|---|---|---|
| Supply to output common mode | 100 kHz / 1 MHz, tt, no mismatch | - | -37.89 / -17.90 | - | (no row) | dB | - | make datasheet, `--samples 0` |
| Supply to output common mode under mismatch | 100 kHz / 1 MHz, 3 samples, tt | -38.00 / -18.00 | - | -37.69 / -17.70 | (no row) | dB | sample 1 | make datasheet, `--samples 3` |
| Supply to differential output | 100 kHz / 1 MHz, tt, no mismatch | - | -99.87 / -84.80 | - | (no row) | dB | - | make datasheet, `--samples 0` |
| Supply to differential output under mismatch | 100 kHz / 1 MHz, 3 samples, tt | -82.87 / -66.65 | - | -74.25 / -49.81 | (no row) | dB | sample 2 | make datasheet, `--samples 3` |

No requirement covers the supply (design review K3); these figures are here so that the ADC's side
can be judged. A supply tone reaches the ADC input mostly as common mode, rising about 20 dB a
decade: -55.6 dB at 10 kHz, -37.9 dB at 100 kHz, -17.9 dB at 1 MHz and -11.8 dB at 2 MHz, nearly
the same in every sample; the ADC's own common-mode rejection and the board's supply filtering
must carry it. Differentially, with no mismatch, only the drawn cells' own asymmetry makes any
(-99.9 dB at 100 kHz, -84.8 dB at 1 MHz); mismatch makes -49.8 to -66.6 dB at 1 MHz in the three
samples (per sample -57.3 / -49.8 / -66.6 dB, and -79.1 / -74.2 / -82.9 dB at 100 kHz). Three
samples show the spread, not its tail: read their worst as typical, not as a bound.

### Stability (with the ADC load of section 4)

| Parameter | Conditions | Min | Max | Limit | Unit | Worst at | Source |
|---|---|---|---|---|---|---|---|
| Phase margin, LNA differential loop | -40 and 85 C at every corner | 88.568 | 98.521 | at least 55 | deg | slow_lowrc, -40 C | extracted |
| Phase margin, LNA differential loop at beta 1/3 (for the later gain step) | -40 and 85 C | 75.059 | 85.792 | at least 55 | deg | slow_lowrc, -40 C | extracted |
| Phase margin, LNA OTA's CM loop | -40 and 85 C | 58.088 | 68.622 | at least 50 | deg | slow_lowrc, 85 C | extracted |
| Phase margin, LNA differential loop, line unplugged (pm_lna_dm_open) | 2 pF from each input pin to ground in place of the line; -40 and 85 C | 62.422 | 69.498 | at least 55 | deg | slow_lowrc, -40 C | extracted |
| Phase margin, LNA OTA's CM loop, line unplugged (pm_lna_cm_open) | as above | 54.562 | 66.783 | at least 50 | deg | slow_lowrc, 85 C | extracted |
| Phase margin, equalizer differential loop | -40 and 85 C | 84.44 | 91.56 | at least 55 | deg | slow_lowrc, -40 C | extracted |
| Phase margin, equalizer OTA's CM loop | -40 and 85 C | 66.404 | 74.574 | at least 50 | deg | slow_lowrc, -40 C | extracted |
| Phase margin, biquad differential loop | -40 and 85 C | 74.955 | 83.858 | at least 55 | deg | slow_lowrc, -40 C | extracted |
| Phase margin, biquad OTA's CM loop | -40 and 85 C | 60.682 | 70.548 | at least 50 | deg | slow_lowrc, -40 C | extracted |
| Phase margin, LNA loops under mismatch | 40 samples, tt: differential / CM | 93.282 / 62.523 | 94.145 / 64.852 | at least 55 / 50 | deg | samples 30 / 1 | extracted |
| Phase margin, LNA differential loop, the drawn LNA core's own configuration (olf_lna) | tt, slow_cold, fast_hot; -40 and 85 C | 90.385 | 96.925 | at least 55 | deg | fast_hot, -40 C | extracted (olf_lna's `signoff run`) |
| Phase margin, biquad differential loop, the drawn filter OTA's own configuration (olf_flt) | tt, slow_cold, fast_hot; -40 and 85 C | 75.844 | 83.105 | at least 55 | deg | fast_hot, -40 C | extracted (olf_flt's `signoff run`) |

The CM margins are taken with the loop opened at the gate of each OTA's CM error pair (net cms, MC1
and MC2). Opened at the CM amplifier's output (vcmfb, between the diode MC3 and the first stage's
PMOS loads) instead, the LNA's and the biquad's CM margins read lower, under 50 degrees at several
corners (double injection on the extracted chain, -40 and 85 C, run outside CI: no CI bench opens
the loop there), because each OTA's bias line (nb in olf_ota_lna, vbn in olf_ota_flt), which is not
decoupled, is a second path for the output common mode: it reaches that line through the output
sinks' gate-drain capacitance and moves the main tail, the CM pair's tail and the sinks. Only the
vcmfb opening counts that path.

The drawn blocks' own configurations hold the locked rows on their blocks (pm_lna_dm, pm_bq_dm)
with every cell that the bench lists drawn, so signoff judges them on the layout; at their three
corners they give the chain's own figures within 0.001 deg.

### Model and area

| Parameter | Conditions | Value | Limit | Unit | Source |
|---|---|---|---|---|---|
| Chain gain at 1 MHz, model against transistors | \|difference\|, every corner | 0.00007 to 0.01334 (worst fast_highrc) | at most 0.5 | dB | model |
| Differential loops' unity-gain frequency, model against transistors | LNA / equalizer / biquad, every corner | 5.647 (slow_lowrc) / 1.021 (slow_lowrc) / 2.331 (fast_hot) worst | at most 10 | % | model |
| Differential loops' phase margin, \|model - transistors\| | LNA / equalizer / biquad, every corner | 1.719 (fast_hot) / 0.826 (fast_highrc) / 1.415 (fast_highrc) worst | at most 5 | deg | model |
| Input noise at 200 kHz, \|model - transistors\| | every corner | 0.00071 worst (slow_lowrc) | at most 0.5 | dB | model |
| HD3 at 200 kHz on the model, at the level where the transistors' reaches -55 dBc: \|model's HD3 + 55 dBc\| | every corner | 0.127 to 8.85; over 3 dB at 2 of the 5 corners: fast_hot (8.85) and fast_highrc (4.72); tt 0.127, slow_cold 1.97, slow_lowrc 2.76 | at most 3 | dB | model: **missed**, section 9 |
| Equalizer / biquad differential margin on the model | every corner | 84.9 / 75.4 worst (slow_lowrc) | at least 55 | deg | model |
| Area, LNA OTA (olf_ota_lna) | drawn, 171.8 x 185.25 um | 31826 | - | um2 | drawn cells |
| Area, LNA feedback network (olf_lna_fb) | drawn, 155.3 x 150.4 um | 23357 | - | um2 | drawn cells |
| Area, filter OTA (olf_ota_flt) | drawn, 153.0 x 166.6 um; one cell, placed in both filters | 25490 | - | um2 | drawn cells |
| Area, bias (olf_bias) | drawn, 54.79 x 47.30 um | 2591.6 | - | um2 | drawn cells |
| Area, the four drawn leaf cells | the sum of the four above; with the filter OTA counted twice, as the IP places it: 108755 | 83265 | - | um2 | drawn cells |
| Each supply one piece of metal | olf_ota_lna's vdd and vss, olf_lna_fb's vss, olf_ota_flt's vdd and vss, olf_bias's vdd and vss: pieces of li and metal1 to metal4 with their cuts, tap diffusion not counted | 1 each (7 supplies) | at most 1 | pieces | drawn cells |
| Input pair's common centroid | LNA OTA / filter OTA: distance between the area centroids of the gates on inp and on inn | 0 / 0 | at most 0.1 | um | drawn cells |
| Feedback resistor row | R1 and R2 of both sides in one row / dummies at its ends / the sides' centroids apart | 1 row / 2 ends / 1 pitch | at most 1 / at least 2 / at most 1 | - | drawn cells |

The area, supply and matching rows come from the drawn blocks' own `signoff run`s in the same CI
run (olf_lna, olf_flt and olf_bias), whose DRC found no violation in any of the four cells and
whose LVS matched each of them; antenna rules are not run (signoff does not check them). In the
CI run of commit 6352ae8, on the same LNA core, LVS matched 42 devices and 8 ports (olf_ota_lna)
and 40 devices and 15 ports (olf_lna_fb), and the extraction held 4852 fF of wiring capacitance in
the OTA and 1583 fF with 540 wire resistors in the feedback network. The filter OTA is 741 MOS
fingers (44 of them dummies), 13 resistor units and 14 MIMs; the bias 23 devices as 28 units and
8 dummies (OleLineFront: design notes, section 23). The IP's whole area is not known yet: the
filters' resistor and capacitor networks are not drawn (their MIM arrays Cb, C1 and C2 take most
of it), and the leaves are not yet placed as one macro.

The same rows at the 32 crossings of the ranges (ss, ff, sf and fs, passives low and high, 1.71
and 1.89 V, -40 and 85 C), with every cell from its schematic, are all met (`make crossings` at
commit 033eb5d, 2026-12-25; OleLineFront: the crossings): the LNA's differential margin with the
line unplugged 63.9 deg at its worst crossing (ss, passives low, 1.71 V, -40 C), the CM tone's
product -61.6 dBc (sf, passives high, 1.71 V, -40 C), HD3 -74.7 dBc, the biquad's corner 1.1033
to 1.8921 MHz, noise 12.20 nV/rtHz, and the least saturation margin of the bias's output legs
62.7 mV and of the OTAs' CM sense pairs 100.6 mV.

## 6. Typical curves

Figures 1 to 5 and 9 come from one `make datasheet` run on 2026-12-25 at commit 033eb5d (3 min
58 s on this machine, on 2 cores): benches that only write curve data, in a scratch
configuration that keeps the project's cells and every leaf cell's layout key, so that every curve
is the chain with all four leaf cells extracted (olf_ota_lna, olf_lna_fb, olf_ota_flt and
olf_bias), as in CI. Commit 033eb5d differs from the CI run's e7e0bc3 only in the loop benches'
probe, which no curve uses. Each run is `signoff sim build/datasheet/curves.toml BENCH --corner C
--samples 0` (one core a run; the supply curve's mismatch runs `--samples 3`). The corners: tt
(tt, 1.8 V, 27 C), slow_cold (ss, 1.71 V, -40 C, passives high), fast_hot (ff, 1.89 V, 85 C,
passives low), and for the noise fast_highrc (ff, 1.71 V, 85 C, passives high). The data are in
doc/curves/ as CSV files, each saying on its first line how it was made; the caption under each
plot says the same. Figure 6 is drawn by the same run from the records of `make records`
(commit 6352ae8). Where a caption quotes section 5, it quotes the CI run of commit e7e0bc3.

![Chain response](curve_chain.png)

*Figure 1. The chain's response, differential ADC input over the line's differential EMF, 1 kHz
to 30 MHz, with the 100 nF coupling capacitors and the ADC load. Bench curve_ac at tt, slow_cold
and fast_hot (`make datasheet`, commit 033eb5d, 2026-12-25). The rise below 10 kHz is the input
high-pass (-3 dB at 3.03 / 2.89 / 3.29 kHz); the lift toward 1 MHz is the equalizer's (16.73 /
16.19 / 16.50 dB at 1 MHz); above 2 MHz the biquad rolls off (-3 dB from the 100 kHz gain at
2.43 / 1.91 / 3.16 MHz).*

![Equalizer boost](curve_eq.png)

*Figure 2. The equalizer's boost, its differential output over its input, in the chain. Bench
curve_ac at tt, slow_cold and fast_hot (`make datasheet`, commit 033eb5d, 2026-12-25). 6.24 /
6.73 / 5.50 dB at 1 MHz; the boost follows the RC corner (slow_cold has the highest RC product).*

![Biquad response](curve_bq.png)

*Figure 3. The biquad's response, its differential output over its input, in the chain; the
shaded band is the -3 dB frequency's window, 1.1 to 1.9 MHz. Bench curve_ac at tt, slow_cold and
fast_hot (`make datasheet`, commit 033eb5d, 2026-12-25): -3 dB at 1.42 / 1.14 / 1.83 MHz read off
the curves' grid of 50 points a decade, interpolated in log frequency (the ac bench's own finder,
in the CI run: 1.426 / 1.138 / 1.837 MHz).*

![Input-referred noise](curve_noise.png)

*Figure 4. Input-referred noise density, referred to the line's differential EMF, 10 kHz to
10 MHz: tt and 1.8 V at -40, 27 and 85 C, and fast_highrc at 85 C, the noise row's worst corner;
the grey lines bound the downstream band, 138 kHz to 1.104 MHz. Bench curve_noise at tt with
`--at temp=-40`, `27` and `85`, and at fast_highrc (`make datasheet`, commit 033eb5d,
2026-12-25). Temperature moves the noise more than process (the noise row's spread over all
corners at 200 kHz is 9.2 to 12.2 nV/rtHz). At 200 kHz the curves read 9.58, 10.82, 11.86 and
12.23 nV/rtHz; the CI run's figures at tt, -40 and 85 C, are 9.58 and 11.86, and its worst,
12.228 at fast_highrc, 85 C. In the band each curve is highest at its low edge: 10.11 / 11.39 /
12.48 / 12.95 nV/rtHz at the grid's 141 kHz (the noise bench's exact 138 kHz in the CI run: 10.15
/ - / 12.52 / 13.00, section 5), falling to their least, 7.6 / 8.7 / 9.6 / 10.3 nV/rtHz, between
0.79 and 1 MHz. The rise toward 10 kHz is the OTAs' flicker noise (19.9 nV/rtHz at 10 kHz, tt,
27 C): every block's share about doubles from 200 kHz to 10 kHz (a scratch one-point .noise of
the deck of the time at tt, 27 C, split by block, before the LNA's final sizes and before the
filter OTA and the bias were drawn: LNA 7.3 to 15.1, equalizer 5.8 to 9.5, biquad 5.4 to
9.2 nV/rtHz input-referred). Above 2 MHz the chain's gain falls (Figure 1) faster than its output
noise.*

![Start-up](curve_startup.png)

*Figure 5. Start-up from zero in the startup bench's 60 us window: every node at 0 V, the supply
and VOCM ramped from 0 V in 10 us, the line attached and ground-referenced. Above, the bias's three
output currents (they lie on one another at each corner); below, the chain's output common mode and
the supply. Bench curve_startup at tt, slow_cold and fast_hot (`make datasheet`, commit 033eb5d,
2026-12-25). The bias is live before the supply's 90 % (9 us): its outputs are within 5 % of their
final values from 7.75 / 8.5 / 7.5 us on the curves' 0.25 us grid, and end at 10.0 / 7.02 / 14.17
uA. The output common mode reaches 0.910 / 0.918 / 0.911 V by 10 us. The coupling capacitors take
longer: the whole operating point settles in 1.08 to 1.42 ms (chain_start, section 5).*

![HD3 against output level](curve_hd3.png)

*Figure 6. HD3 against the differential output level at the ADC input, 200 kHz, on the OTA model
fed at tt, slow_cold and fast_hot (`make records` at commit 6352ae8 with the records' model-chain
fix then uncommitted, committed as 0d2410d, 2026-12-25; drawn by `make datasheet`). The records
have not been run again since: the model was fed from that commit's cells, the LNA core extracted
and the filter OTA and the bias from their schematics, before those two were drawn. The model is a
record, not a row: at 1 Vpp it reads -76.5 / -74.3 / -75.6 dBc at 200 kHz (tt / slow_cold /
fast_hot), against the transistors' -80.3 dBc at tt and -74.6 dBc at worst (slow_cold) in
section 5; near clipping it holds to the transistors' within 3 dB at three of five corners only
(model_hd3, section 9). OleLineFront: the long records on the OTA model has the level-frequency
tables, the missing-tone record and the model's speed against the transistors' (21 to 30 times
faster on the multitone transient, with the machine shared).*

![Drawn LNA core](lna_core.png)

*Figure 7. The drawn LNA core: the feedback network (olf_lna_fb) above the OTA (olf_ota_lna),
whose input pair is a common-centroid quad under its two Miller-capacitor arrays. Drawn by
`make png` (KLayout in batch, from the Magic scripts' GDS), redrawn at commit c7f199b with the
LNA core's final sizes.*

![Drawn filter OTA and bias](flt_bias.png)

*Figure 8. The drawn filter OTA (olf_ota_flt, left) and bias (olf_bias, right), side by side at
one scale. The filter OTA, bottom to top: the two rows of class-A sinks; the quad ring, with the
tail row and the common-centroid input quad under the Miller capacitors CCp and CCn (2 x 3 MIM
units a side); the three PMOS rows with the loads interleaved; the common-mode band, its sense
resistors and RDC in one row between CCMp and CCMn, RZp and RZn in their rings at the sides. The
metal3 lanes run up both sides to the pins on the top edge. The bias: the W 16 L 4 unit row over
the vss rail, the cascode row with Rs, and the PMOS row in its n+ ring under the vdd rail. Drawn
by `make png` (KLayout in batch, from the Magic scripts' GDS) on 2026-12-25 at commit 033eb5d (the
layout scripts as at 6339559), 640 x 512 pixels.*

![Supply rejection](curve_psr.png)

*Figure 9. The supply's reach to the ADC input: a 1 V ac tone on vdd, 10 kHz to 2 MHz at tt, the
line's EMFs quiet and VOCM ideal; the output common mode and the differential output in dB of the
tone, with no mismatch (thick) and in three mismatch samples (thin). Bench curve_psr at tt,
`--samples 0` and `--samples 3` (`make datasheet`, commit 033eb5d, 2026-12-25; section 5, Supply
rejection). The output common mode follows the supply more closely as frequency rises (-37.9 dB
at 100 kHz, -17.9 dB at 1 MHz), the same in every sample. With no mismatch the differential
output is 119.7 dB under the tone at 10 kHz and 84.9 dB at 2 MHz; the mismatch samples lift it to
-84.0 to -89.8 dB at 10 kHz and to -48.0 dB at worst (sample 2, at 1.59 MHz; -49.8 dB at 1 MHz).*

## 7. Using it

Instantiate olf_top with its seven ports (section 3). The IP includes its own bias; it needs
only the supply, ground, VOCM and the line through the coupling capacitors. The benches' line,
ADC model and chain wiring show a whole use.

### The behavioural OTA model

model/olf_ota.va is a Verilog-A model of the chain's OTA (both olf_ota_lna and olf_ota_flt, each
with its own parameter set), for runs that are too long on transistors: distortion against level
and frequency, multitone records. It is the two-stage Miller OTA written as its equations, with
ddt() only (OpenVAF is continuous-time); its header states each equation:

- stage 1: the input pair's current gm1 vid/2, saturating as a tanh at the pair's own current
  (i1max), into node 1 (r1, c1); white and flicker input noise (vn, fc) as currents there;
- the Miller capacitor cc in series with its nulling resistor rz, from node 1 to the output;
- one further pole (tau3) at stage 2's input, for the OTA's poles beyond the second;
- stage 2, class A: the drive gm2 v(n2), with the common-mode correction in it, sets the source
  device's current, limited at the source device's cut-off (the sink device's quiescent current
  isnk) and at its full gate drive (isrc); the sink device carries isnk. Each output device loses
  its current in triode near its rail (knees vkn and vkp, the source device's knee following its
  current as (ip/isnk)^kv) and has its own output conductance (lamn, lamp), so the source device's
  share of the output resistance r2 follows its current and leaves at cut-off; the outputs rest at
  their measured level, vocm + vcmo; cl to ground;
- the output common mode: its error, through one pole (tauc), enters each side's stage-2 drive
  (gcm), so the CM correction passes through the output stage's limit as the transistors' does;
- the input capacitance cin of each input, the bias pin as a conductance from vdd (gbias) and the
  quiescent supply current (idd).

`make model` compiles it (`openvaf model/olf_ota.va -o build/model/olf_ota.osdi`); a deck loads
it with `pre_osdi build/model/olf_ota.osdi` in a .control section before the circuit. Its
parameters are not fixed numbers: the benches `model` and `model_hd3` measure both OTAs at each
corner (on both OTAs' extractions, in the CI run of commit e7e0bc3) and solve them
(model/extract.tcl): each output device's knee, output conductance and current from a drain sweep,
the source device's knee exponent from five gate voltages, gcm and tauc from the OTA's measured CM
loop gain over 40 kHz to 4 MHz (OleLineFront: design notes, section 22). `tclsh
model/modelbench.tcl -only cells`, run as a signoff command bench (as `make records` does), writes
the corner's model_cells.spice, whose subcircuits olf_ota_lna and olf_ota_flt replace the
transistor cells port for port. What it holds to the transistors, at the five corners, is in
section 5 (Model); what it does not:

- its HD3 at 200 kHz, at the level where the transistors' reaches -55 dBc, lies 0.127 to 8.85 dB
  from -55 dBc in the CI run of commit e7e0bc3, more than 3 dB at fast_hot (8.85) and
  fast_highrc (4.72). The design notes' runs (OleLineFront: design notes, section 22, on the
  LNA's sizes before the final ones) find the LNA's OTA model about 2 dB too linear at its own
  output at 2.0 to 2.8 Vpp (tt, 2.0 Vpp: -74.5 dBc on the model, -72.6 on the transistors), which
  the equalizer's lift at 600 kHz carries to the chain's output; near 3 Vpp the equalizer's OTA
  distorts most, its source device reaching cut-off at 3.2 Vpp;
- its large-signal terms were held to the transistors at 200 kHz only;
- its noise is the input pair's, referred to the input; the bias cell's noise, which the model's
  bias pin does not pass on, is not in it;
- it takes no supply or temperature dependence of its own: feed it the corner it runs at.

## 8. Application notes

### Coupling capacitors and the input high-pass

The two 100 nF capacitors on the board block the line's DC: the chip's inputs sit at VOCM, the
line at ground. With the line's 50 ohm and R1 (503 ohm at tt) they make the input high-pass,
1/(2 pi x 100 nF x 553 ohm) = 2.9 kHz (hand figure), which the chain's curve shows at 2.89 to
3.29 kHz (-3 dB from the 100 kHz gain, Figure 1). A larger capacitor lowers the corner and
lengthens the power-up in proportion: the capacitors charge to 0.9 V through R2 + R1 + the line's
50 ohm (about 2.7 kohm, 0.27 ms with 100 nF), and the chain's whole start took 1.08 to 1.42 ms with
100 nF. Only 100 nF was simulated as the pair's value: with larger capacitors, run chain_start
again against its 2 ms.

Match the pair within 5 % (C0G or film). The LNA's common-mode input impedance is R1 + R2 a side
(about 2.7 kohm), far above the capacitors' (31.8 ohm at 50 kHz), so the line's common mode drives
the same current through both, and the capacitors' difference turns it into a differential input
at the pins, which the chain then gains like the signal (R2/R1, about 3.9). By hand, a 0.2 V pk
common-mode tone at 50 kHz drives 74 uA a side; 100 and 90 nF differ by 3.5 ohm there, so the
pins see 0.26 mV differential and the output about 1.0 mV, -53.7 dBc of a 1 Vpp tone. The
transistors agree (cm_tone with the pair in place of the equal 100 nF, 1 Vpp at 200 kHz and the
0.2 V pk tone at 50 kHz on both EMFs; every leaf extracted):

| Coupling pair | Largest product | Worst at | Run |
|---|---|---|---|
| 100 and 100 nF | -69.1 dBc at tt; -64.4 dBc at worst | slow_cold | row cm_tone, CI run of commit e7e0bc3 (section 5) |
| 100 and 95 nF (5 % apart) | -60.3 dBc at tt; -61.2 / -59.4 / -59.0 / -61.5 dBc at slow_cold / fast_hot / slow_lowrc / fast_highrc | slow_lowrc, -59.0 | row cm_tone_5pct, at every corner, CI run of commit e7e0bc3 (section 5) |
| 100 and 90 nF (10 % apart) | -53.8 dBc at tt, over the -55 dBc limit; -54.6 at slow_cold, -55.0 at fast_highrc | tt | `signoff sim signoff/olelinefront.toml cm_tone --corner C --at line_cn=90n --samples 0` at commit 5cb2e63 (the CI run's cells), C tt, slow_cold and fast_highrc, 2026-12-25 |

With the pair apart, the largest product is the common-mode tone itself, at 50 kHz, on the
differential output. A pair 10 % apart, which ordinary +-10 % X7R parts can be before their drift
with DC bias, temperature and age, costs the line-CM row; 5 % keeps 4 dB of room at the worst
corner. C0G and film parts come at 5 % or better and barely move with bias or temperature. A
common mode at a lower frequency costs more: by the same hand estimate the capacitors' difference
grows as 1/f down to the input high-pass, about 14 dB more at 10 kHz (outside the downstream
band). Only 50 kHz was simulated.

### VOCM

VOCM sets the common mode of every OTA's inputs and outputs, and so the DC level of the chip's
inputs and of the ADC's input. Inside the IP it reaches only the gates of the three CM error
pairs: no DC current, well under 1 pF (section 3). Every bench feeds it from an ideal 0.9 V
source, and its source impedance was not simulated; the ADC model's sampling capacitors are
returned to the same VOCM. Noise on VOCM moves all outputs together and reaches the differential
output only through mismatch (see CMRR below) and the ADC's own rejection. In the start-up
benches VOCM ramps from zero with the supply; other orders (VOCM late, or VOCM before the supply)
were not simulated.

### The ADC load

Every figure holds with the ADC model of section 4 on each output: 0.5 pF to ground and 2 pF
through 200 ohm to VOCM. The biquad's OTA drives it, with 75.0 degrees of differential phase
margin at its worst corner (slow_lowrc, -40 C). A heavier load was not simulated: hold the ADC's
input to this model, or rerun the loop_bq bench with the real one. The model is linear; the
sampling switch's charge kick back into the outputs was not simulated. Full scale is 1 Vpp
differential (0.65 to 1.15 V a side); the class-A output stages are sized for it at slow_cold.

### Power-up

From zero, with the supply ramped in 10 us and the line ground-referenced, the bias starts before
the supply's 90 % at every corner (startup, bias_live), and the chain reaches its live operating
point within 1.08 to 1.42 ms from the supply's 90 % (chain_start: every OTA's input and output CM
within 20 mV, each differential output within 10 mV and each bias current within 5 % of the live
operating point), within the 2 ms project limit; that operating point's CM lies within 19.2 mV of
VOCM, and a 100 kHz tone right after it has 11.68 to 12.28 dB of gain (chain_start_live,
chain_start_gain). Each OTA's first stage has a small always-on sink on its outputs, so that the
chain leaves the all-low state in which every OTA's input pair starts off (design review F1).
Allow 2 ms after the supply before using the ADC's data. The output common mode alone is at VOCM
within about 10 us (Figure 5): it does not show that the chain is ready.

### The line unplugged, and the line's common mode

With the line unplugged (2 pF from each input pin to ground, the bench loop_lna_open) the LNA's
feedback factor rises to 1 at low frequency; Cf (8.1 pF a side) keeps its differential loop at
62.4 deg at the worst corner and its CM loop at 54.6 deg (section 5), and the differential loop
at 63.9 deg over the crossings (every cell from its schematic; `make crossings` at commit 033eb5d,
OleLineFront: the crossings): the LNA stays stable with its inputs open.

Line common mode reaches the LNA's summing nodes at about 0.8 of its amplitude and squeezes the
input pair's drain-source voltage. With a 0.2 V pk common-mode tone at 50 kHz on both EMFs and
1 Vpp differential at the output, the largest product is -64.4 dBc at the worst corner (cm_tone,
slow_cold); at the worst crossing (sf, passives low, 1.71 V, -40 C; every cell from its
schematic, before the filter OTA and the bias were drawn) it reaches -55 dBc at 0.306 V pk on
each EMF. Only a 50 kHz tone was simulated; mismatch between the
coupling capacitors (above) turns the common mode into a differential signal as well.

### What the kit does not simulate

- **The high-poly resistor's voltage coefficient.** The kit's model of sky130_fd_pr__res_high_po
  carries its voltage-coefficient lines commented out ("to be verified in the future"), so no
  resistor distortion is simulated: the HD3 figures are the OTAs' alone. The LNA's R1 and R2 see
  the whole signal; a real coefficient adds HD3 (and HD2 under mismatch) that no figure here holds.
- **The high-poly resistor's head temperature coefficient.** The kit's model gives the resistor's
  head (its contacts) no temperature coefficient; -0.43e-3/K stands only in a commented-out line.
  The biquad's units are 58 % head (OleLineFront: design notes, section 8), so a real head
  coefficient would change how its corner drifts with temperature: the biquad's corner has 0.34 %
  and 0.36 % of margin at the ends of its window at the range's crossings (1.1037 and
  1.8932 MHz, section 5).
- **Noise in transient runs.** ngspice's devices are silent in transient: every noise figure is
  from .noise, small-signal at the operating point.

### Offset and CMRR under mismatch

Both come from the kit's statistical mismatch models, 40 fixed-seed samples at tt, on the chain
with every leaf extracted. The offset's sigma is 0.19 mV input-referred (about 0.76 mV at the ADC
input), well under both its limits. CMRR at 100 kHz, with a common-mode source on the line, is
51.8 dB in the worst of the 40 samples, with 16 of the 40 under the stretch row's 60 dB; its
spread is 8 to 10 dB a sample, so the worst of 40 moves by several dB whenever the netlist
changes the draws (section 9). What the samples do not hold: gradients across the die (the kit's
mismatch is random device to device; the drawn OTAs' common-centroid input pairs and the LNA's
interdigitated resistors answer gradients there, while the filters' resistor and capacitor
networks are not drawn yet; with no mismatch the drawn cells' own asymmetry, their wiring
included, leaves 130.4 dB of CMRR at its worst corner, cmrr_drawn); and the filters' MIM arrays,
each of which takes one mismatch draw for the whole array (the units are in parallel, so that is
the array total's spread; OleLineFront: design notes, section 14). The ADC sees the
common-mode remainder too: its own rejection adds to this figure.

## 9. Limits not met, and what is not built yet

From the CI run of commit e7e0bc3 (section 5), the rows it prints as not met or open, each still
run and printed:

| Row | Limit | Figure | Status |
|---|---|---|---|
| cmrr (stretch) | at least 60 dB at 100 kHz, worst of 40 samples | 51.8 dB (tt, sample 2; 16 of 40 under 60) | missed; a stretch row, printed, gates nothing. 51.1 dB in the CI run of commit 6352ae8, 47.8 dB in that of commit a7ce876 and 50.9 to 54.6 dB on earlier netlists: a sample's sigma of 8 to 10 dB |
| model_hd3 (project row, design review G1) | the model's HD3 at 200 kHz within 3 dB of -55 dBc, at the level where the transistors' reaches -55 dBc | 0.127 to 8.85 dB; over 3 dB at 2 of the 5 corners, fast_hot (8.85 dB) and fast_highrc (4.72 dB); tt 0.127, slow_cold 1.97, slow_lowrc 2.76 dB | missed after thirteen recorded attempts (OleLineFront: design notes, sections 16 and 22). The design notes' runs find the model too linear near clipping (the LNA's OTA model about 2 dB at its own output at 2.0 to 2.8 Vpp, lifted by the equalizer); use the model's HD3 near full scale as a lower bound |

Not built yet, and so open in the same run: the LNA's programmable gain step (R2's taps, left
open) and its control register olf_ctl, whose five rows (ctl_tb, ctl_reset, ctl_setup_slack,
ctl_hold_slack, ctl_route) have no bench yet, and the logic's planted fault that waits for the
register.

Not drawn yet, and planned for a later stage (no row stands open for them): the filters' resistor
and capacitor networks (olf_eq's and olf_bq's resistors and MIM arrays, now the kit's devices at
the SPICE level) and olf_top as one macro that places the drawn leaves; until then the IP's
outline and whole area are not known.

Also short of the plan: power, 7.208 mW at tt against the plan's 6.5 mW target (under its 8 mW
limit); and the drawn LNA core, 31826 + 23357 um2, over the plan's 200 x 200 um
target in sum (OleLineFront: design notes, section 21).
