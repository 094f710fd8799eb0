# OleLineFront: datasheet

2026-12-25. The electrical characteristics come from the CI run of commit a7ce876 (section 5); the
typical curves from `make datasheet` at commit 84aafb8, and the HD3 curve from `make records`
(section 6); every figure says which.

## 1. What the IP is

OleLineFront is the fully differential receive front end of an ADSL modem chip, on SKY130 at
1.8 V. It takes the line (100 ohm differential, through the board's coupling capacitors) and
drives the chip's DC-coupled ADC:

- a low-noise amplifier: inverting resistive feedback, 11.75 dB from the line's EMF at tt
  (R2/(R1 + 50 ohm) = 3.87);
- an active-RC shelf equalizer: 0 dB at low frequency, 6.2 dB of boost at 1 MHz against line loss;
- an active-RC multiple-feedback lowpass biquad: 0 dB at DC, -3 dB at 1.43 MHz at tt;
- three two-stage Miller-compensated fully differential OTAs with resistive-sensing common-mode
  feedback (one for the LNA, one cell for both filters);
- a constant-gm bias with its own start-up; no bias pin.

In all: 12.0 dB from the line's EMF to the ADC input at 100 kHz, 15 nV/rtHz at most at 200 kHz
(input-referred), 7.2 mW at tt. Every resistor is the kit's res_high_po and every capacitor its
cap_mim_m3_1; the gains are ratios of one unit resistor in each block. The LNA core (its OTA and
its feedback network) is drawn, DRC-clean and LVS-matched; the filters and the bias are
schematics so far. A Verilog-A model of the OTA comes with it (section 7), fed at each corner
from the OTAs' own figures, for the runs that are too long on transistors.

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
v(outp) - v(outn) is in antiphase with the line's differential EMF (-176 degrees at 100 kHz, tt;
a scratch .ac of the chain with the extracted LNA core, 2026-12-25). Swap outp and outn at the
ADC if the ADC needs the line's sign.

## 3. Pins

olf_top's ports, in order: inp inn outp outn vocm vdd vss. The nets inside (lna_op/lna_on,
eq_op/eq_on, ib_lna/ib_eq/ib_bq, and R2's taps r2p1..r2n4 of olf_lna_fb, left open for a later
gain step) are not pins.

| Pin | Direction | DC level | Driven by | Notes |
|---|---|---|---|---|
| inp, inn | analog in | VOCM (0.9 V), set by the IP: the LNA's summing nodes sit at VOCM and R1 carries no DC | the line, through the board's 100 nF coupling capacitor a side | about 500 ohm a side into the LNA's virtual ground (R1, one 503 ohm unit at tt; moves with the kit's res_high_po corner, about +14/-15 %), so about 1 kohm differential |
| outp, outn | analog out | VOCM (0.9 V); the operating point's CM within 15.8 mV of it at the worst corner (chain_start_live, CI run) | the biquad's OTA (olf_ota_flt), class-A second stage | 1 Vpp differential at full scale, 0.65 to 1.15 V a side; load as in section 4 |
| vocm | analog in | 0.9 V | the ADC's common-mode output | the reference of the three OTAs' common-mode loops: gates of one device in each CM error pair, no DC current; about 100 um2 of gate in all (W x L: 20 + 40 + 40 um2), under 1 pF (hand estimate, not simulated) |
| vdd | supply | 1.71 to 1.89 V | the chip's 1.8 V analog supply | 7.19 mW at tt and no signal, so 4.0 mA (CI run: power row) |
| vss | ground | 0 V | the chip's analog ground | also the substrate taps of the drawn cells |

## 4. Operating conditions

Every figure in section 5 holds under these conditions; none was simulated outside them.

| Condition | Value | Notes |
|---|---|---|
| Supply vdd | 1.71 to 1.89 V | 1.8 V typical |
| Temperature | -40 to 85 C | |
| Process | the kit's tt, ss and ff, with its res_high_po and cap_mim_m3_1 moving together low or high | the corners in section 5 |
| VOCM | 0.9 V, from the ADC | ideal source in every bench; ramped with the supply from zero in the start-up benches |
| Line | 100 ohm differential EMF, 50 ohm a side, ground-referenced | its 50 ohm is counted in the LNA's gain (R1 includes it) |
| Coupling capacitors | 100 nF a side, on the board | set the input high-pass (about 3 kHz) and the power-up time (section 8) |
| ADC load, each side | 0.5 pF to ground (pin and routing), and 2 pF through 200 ohm to VOCM (the sampling capacitor and its switch) | a linear model: the sampling switch's charge kick is not simulated |
| Output level | up to 1 Vpp differential at the ADC input | the level of the HD3 row |

## 5. Electrical characteristics

Source of each figure:
- **extracted core**: the whole chain, with the drawn LNA core (olf_ota_lna, olf_lna_fb) simulated
  from its Magic extraction and the filters and the bias from their schematics. signoff's own
  words for these rows are "met on the schematic", because two of the four leaf cells are
  schematics.
- **drawn cells**: a check on the drawn geometry.
- **model**: the Verilog-A OTA model (section 7), fed at each corner by the bench `model` from
  the OTAs' own figures, in the chain with the same passives, line and ADC load.
- **make datasheet**: the curve runs of section 6 (no row holds these figures).

The run, unless a row says otherwise: the CI run, `.ci/run` (the project's `make test`: `signoff
run` of both configurations) on a clean clone of commit a7ce876, 2026-12-25, read from each run's
report. Min and Max are the least and the greatest over the corners tt (tt, 1.8 V, 27 C),
slow_cold (ss, 1.71 V, -40 C, passives high), fast_hot (ff, 1.89 V, 85 C, passives low),
slow_lowrc (ss, 1.89 V, -40 C, passives low) and fast_highrc (ff, 1.71 V, 85 C, passives high),
at the temperatures and supplies each row adds; mismatch rows are over 40 fixed-seed samples at
tt. Typ is the tt figure where that run gives it, else "-". "Worst at" is where the figure
comes closest to its limit.

### Transfer

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Worst at | Source |
|---|---|---|---|---|---|---|---|---|
| Gain, line EMF to ADC input | 100 kHz, .ac | 11.693 | 11.99 | 12.302 | 11.5 to 12.5 | dB | slow_lowrc | extracted core |
| Gain, 100 kHz tone, transient | 100 mVpp differential EMF, every corner | 11.688 | 11.980 | 12.297 | 11.5 to 12.5 | dB | slow_lowrc | extracted core |
| Gain under mismatch | 100 kHz, 40 samples, tt | 11.903 | - | 12.075 | 11.5 to 12.5 | dB | sample 1 | extracted core |
| Gain right after a start from zero | 100 kHz tone at 2.05 ms, same run as the start-up | 11.688 | - | 12.299 | 11.5 to 12.5 | dB | slow_lowrc | extracted core |
| Biquad -3 dB frequency | biquad output over biquad input, in the chain | 1.1041 | 1.427 | 1.8935 | 1.1 to 1.9 | MHz | fast_highrc | extracted core |
| Biquad -3 dB frequency, range crossings | -40 and 85 C, 1.71 and 1.89 V, at every corner | 1.1041 | - | 1.8935 | 1.1 to 1.9 | MHz | fast_highrc, 85 C, 1.71 V | extracted core |
| Biquad -3 dB frequency under mismatch | 40 samples, tt | 1.4207 | - | 1.4376 | 1.1 to 1.9 | MHz | sample 23 | extracted core |
| Third harmonic | 1 Vpp differential output, 200 kHz | -84.753 | -80.0 | -74.668 | at most -55 | dBc | slow_cold | extracted core |
| Third harmonic, worst over 50 kHz to 1 MHz | 1 Vpp differential output; tt, slow_cold, fast_hot | -83.8 | -77.9 | -69.6 | (no row) | dBc | slow_cold, 1 MHz | model (`make records`) |
| Missing-tone power ratio | 28 tones, 138 kHz to 1.104 MHz, one left empty at 621 kHz, 0.98 Vpp out, crest factor 2.35; tt, slow_cold, fast_hot | 75.5 | 93.9 | 102.8 | (no row) | dB | slow_cold | model (`make records`); transistors 76.0 / 91.1 / 99.3 dB in the same runs |
| Equalizer boost | equalizer output over its input, 1 MHz; tt, slow_cold, fast_hot | 5.49 | 6.23 | 6.72 | (no row) | dB | - | make datasheet |
| Chain gain at 1 MHz | tt, slow_cold, fast_hot | 16.31 | 16.81 | 16.81 | (no row) | dB | - | make datasheet |
| Input high-pass, -3 dB from the 100 kHz gain | 100 nF coupling; tt, slow_cold, fast_hot | 2.94 | 3.10 | 3.37 | (no row) | kHz | - | make datasheet |
| Upper -3 dB, from the 100 kHz gain | whole chain; tt, slow_cold, fast_hot | 1.96 | 2.49 | 3.25 | (no row) | MHz | - | make datasheet |

The "make datasheet" rows are read off the curves of section 6 at tt / slow_cold / fast_hot:
equalizer boost 6.23 / 6.72 / 5.49 dB; chain gain at 1 MHz 16.81 / 16.31 / 16.56 dB; input
high-pass 3.10 / 2.94 / 3.37 kHz; upper -3 dB 2.49 / 1.96 / 3.25 MHz. The equalizer's lift at
100 kHz, inside the gain figure, is 0.30 / 0.46 / 0.18 dB.

### Noise and offset

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Worst at | Source |
|---|---|---|---|---|---|---|---|---|
| Input-referred noise density | 200 kHz, referred to the line's EMF, .noise; -40 and 85 C at every corner | 9.1442 | 9.53 (-40 C), 11.80 (85 C) | 12.168 | at most 15 | nV/rtHz | fast_highrc, 85 C | extracted core |
| Input-referred noise density | 25 kHz / 1.104 MHz, tt, 27 C | - | 15.3 / 8.6 | - | (no row) | nV/rtHz | - | make datasheet |
| Untrimmed input-referred offset, sigma | differential output DC over the passband gain, 40 samples, tt | - | 0.193 | - | at most 3 (stretch: at most 1.5) | mV | tt | extracted core |
| CMRR | 100 kHz, CM source on the line, 40 samples, tt | 47.818 | - | 83.574 | at least 60 (stretch) | dB | sample 19 | extracted core: **missed**, section 9 |

The line's 50 ohm resistors and the ADC's switch resistance are noiseless in the noise bench:
their noise is the line's and the ADC's. The offset is input-referred; at the ADC input it is
about four times as much (the passband gain, 3.98).

### Common mode, power-up, power

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Worst at | Source |
|---|---|---|---|---|---|---|---|---|
| Every OTA's input and output CM from VOCM | operating point reached by the start from zero | 9.2526 | - | 15.798 | at most 30 | mV | fast_hot | extracted core |
| The same under mismatch | offset bench's operating point, 40 samples, tt | 7.0312 | - | 24.626 | at most 30 | mV | sample 17 | extracted core |
| Bias start-up | from the supply's 90 % (ramp 0 to vdd in 10 us, every node at 0 V, chain attached) until every bias output is within 5 % of its final value | 0 | 0 | 0 | at most 20 | us | - | extracted core |
| Bias output current at the start-up window's end | the least of the three, 60 us | 7.0449 | - | 14.133 | at least 5 | uA | slow_cold | extracted core |
| Chain start-up from zero | line ground-referenced, supply ramped in 10 us; until every OTA's CMs and outputs and every bias current stay near the live operating point | 1061.8 | - | 1397.6 | at most 2000 | us | fast_highrc | extracted core |
| Supply power | no signal, averaged over a transient window, tt only | - | 7.194 | - | at most 8 | mW | tt | extracted core |

A bias start-up of 0 us means that every output was within 5 % before the supply reached 90 %.

### Stability (with the ADC load of section 4)

| Parameter | Conditions | Min | Max | Limit | Unit | Worst at | Source |
|---|---|---|---|---|---|---|---|
| Phase margin, LNA differential loop | -40 and 85 C at every corner | 77.082 | 87.125 | at least 55 | deg | slow_lowrc, -40 C | extracted core |
| Phase margin, LNA differential loop at beta 1/3 (for the later gain step) | -40 and 85 C | 62.894 | 73.578 | at least 55 | deg | slow_lowrc, -40 C | extracted core |
| Phase margin, LNA OTA's CM loop | -40 and 85 C | 58.31 | 68.072 | at least 50 | deg | slow_lowrc, 85 C | extracted core |
| Phase margin, equalizer differential loop | -40 and 85 C | 86.159 | 92.942 | at least 55 | deg | slow_lowrc, -40 C | extracted core |
| Phase margin, equalizer OTA's CM loop | -40 and 85 C | 74.164 | 80.554 | at least 50 | deg | slow_lowrc, -40 C | extracted core |
| Phase margin, biquad differential loop | -40 and 85 C | 76.445 | 85.558 | at least 55 | deg | slow_lowrc, -40 C | extracted core |
| Phase margin, biquad OTA's CM loop | -40 and 85 C | 68.562 | 76.73 | at least 50 | deg | slow_lowrc, 85 C | extracted core |
| Phase margin, LNA loops under mismatch | 40 samples, tt: differential / CM | 81.956 / 62.691 | 83.425 / 64.936 | at least 55 / 50 | deg | samples 34 / 14 | extracted core |

### Model and area

| Parameter | Conditions | Value | Limit | Unit | Source |
|---|---|---|---|---|---|
| Chain gain at 1 MHz, model against transistors | \|difference\|, every corner | 0.001 to 0.011 | at most 0.5 | dB | model |
| Differential loops' unity-gain frequency, model against transistors | LNA / equalizer / biquad, every corner | 2.97 / 0.55 / 1.58 worst | at most 10 | % | model |
| Differential loops' phase margin, \|model - transistors\| | LNA / equalizer / biquad, every corner | 1.56 / 0.92 / 1.62 worst | at most 5 | deg | model |
| Input noise at 200 kHz, \|model - transistors\| | every corner | 0.0007 worst | at most 0.5 | dB | model |
| HD3 at 200 kHz where the transistors' reaches -55 dBc (2.26 to 3.22 Vpp), model against -55 | every corner | 2.64 to 7.61 (met at fast_hot only) | at most 3 | dB | model: **missed**, section 9 |
| Equalizer / biquad differential margin on the model | every corner | 86.9 / 77.7 worst (slow_lowrc) | at least 55 | deg | model |
| Area, LNA OTA (olf_ota_lna) | drawn, 161.0 x 181.2 um | 29193 | - | um2 | drawn cells |
| Area, LNA feedback network (olf_lna_fb) | drawn, 155.0 x 82.9 um | 12869 | - | um2 | drawn cells |

The filters and the bias are not drawn, so the IP's whole area is not known yet; the filters'
MIM arrays (Cb, C1 and C2) take most of it. The drawn cells are DRC-clean (KLayout and Magic),
LVS-matched, and pass the project's matching checks on the drawn geometry (the input pair's
centroids 0 um apart; R1 and R2 of both sides interdigitated in one row with dummies at both ends).

The same rows at the 16 crossings of the ranges (ss and ff, passives low and high, 1.71 and
1.89 V, -40 and 85 C), with every cell from its schematic, are all met (`make crossings` at
commit a70d518; OleLineFront: the crossings).

## 6. Typical curves

Figures 1 to 5 come from `make datasheet` on 2026-12-25 at commit 84aafb8: benches that only
write curve data, in a scratch configuration
that keeps the project's cells and the drawn LNA core's layout keys, so that every curve is the
chain with the extracted LNA core and the filters and the bias from their schematics, as in CI.
Each run is `signoff sim build/datasheet/curves.toml BENCH --corner C --samples 0` (one core a
run). The corners: tt (tt, 1.8 V, 27 C), slow_cold (ss, 1.71 V, -40 C, passives high), fast_hot
(ff, 1.89 V, 85 C, passives low). The data are in doc/curves/ as CSV files, each saying on its
first line how it was made; the caption under each plot says the same.

![Chain response](curve_chain.png)

*Figure 1. The chain's response, differential ADC input over the line's differential EMF, 1 kHz
to 30 MHz, with the 100 nF coupling capacitors and the ADC load. Bench curve_ac at tt, slow_cold
and fast_hot (`make datasheet`, 2026-12-25). The rise below 10 kHz is the input high-pass; the
lift toward 1 MHz is the equalizer's; above 2 MHz the biquad rolls off.*

![Equalizer boost](curve_eq.png)

*Figure 2. The equalizer's boost, its differential output over its input, in the chain. Bench
curve_ac at tt, slow_cold and fast_hot (`make datasheet`, 2026-12-25). 6.23 / 6.72 / 5.49 dB at
1 MHz; the boost follows the RC corner (slow_cold has the highest RC product).*

![Biquad response](curve_bq.png)

*Figure 3. The biquad's response, its differential output over its input, in the chain; the
shaded band is the -3 dB frequency's window, 1.1 to 1.9 MHz. Bench curve_ac at tt, slow_cold and
fast_hot (`make datasheet`, 2026-12-25): -3 dB at 1.42 / 1.14 / 1.84 MHz read off the curves'
grid of 50 points a decade (the ac bench's own finder gives 1.427 / 1.138 / 1.838 MHz).*

![Input-referred noise](curve_noise.png)

*Figure 4. Input-referred noise density, referred to the line's differential EMF, 10 kHz to
10 MHz, tt and 1.8 V at -40, 27 and 85 C. Bench curve_noise at tt with `--at temp=-40`, `27` and
`85` (`make datasheet`, 2026-12-25). Temperature, not process, moves the noise most (the noise
row's spread over all corners at 200 kHz is 9.1 to 12.2 nV/rtHz), so this plot holds the process
at tt. At 200 kHz the curves read 9.53, 10.76 and 11.80 nV/rtHz, the CI run's tt figures at -40
and 85 C. The rise toward 10 kHz is the OTAs' flicker noise: every block's share about doubles
from 200 kHz to 10 kHz (a scratch one-point .noise of the same deck at tt, 27 C, split by block:
LNA 7.3 to 15.1, equalizer 5.8 to 9.5, biquad 5.4 to 9.2 nV/rtHz input-referred). Above 2 MHz
the chain's gain falls (Figure 1) faster than its output noise.*

![Start-up](curve_startup.png)

*Figure 5. Start-up from zero in the startup bench's 60 us window: every node at 0 V, the supply
and VOCM ramped from 0 V in 10 us, the line attached and ground-referenced. Above, the bias's
three output currents (they lie on one another at each corner); below, the chain's output common
mode and the supply. Bench curve_startup at tt, slow_cold and fast_hot (`make datasheet`,
2026-12-25). The bias is live before the supply's 90 % (9 us) and ends at 10.0 / 7.05 / 14.1 uA;
the output common mode reaches 0.909 / 0.911 / 0.915 V by 10 us. The coupling capacitors take
longer: the whole operating point settles in 1.06 to 1.40 ms (chain_start, section 5).*

![HD3 against output level](curve_hd3.png)

*Figure 6. HD3 against the differential output level at the ADC input, 200 kHz, on the OTA model
fed at tt, slow_cold and fast_hot (`make records` at commit 5e3cfed with the records' code then
uncommitted, 2026-12-25; drawn by `make datasheet`). The model's HD3 is optimistic: at 2 Vpp it
reads 1.9 to 3.8 dB under the transistors' (the bench model_hd3, CI run), more near clipping
(section 9). The transistors' figure at 1 Vpp is in section 5: -80.0 dBc at tt, -74.7 dBc at
worst (slow_cold). doc/records.md has the level-frequency tables, the missing-tone record and the
model's speed against the transistors' (47 to 63 times faster on the multitone transient).*

![Drawn LNA core](lna_core.png)

*Figure 7. The drawn LNA core: the feedback network (olf_lna_fb) above the OTA (olf_ota_lna),
whose input pair is a common-centroid quad under its two Miller-capacitor arrays. Drawn by
`make png` (KLayout in batch, from the Magic scripts' GDS), committed at a70d518.*

## 7. Using it

Instantiate olf_top with its seven ports (section 3). The IP includes its own bias; it needs
only the supply, ground, VOCM and the line through the coupling capacitors. The benches' line,
ADC model and chain wiring show a whole use.

### The behavioural OTA model

model/olf_ota.va is a Verilog-A model of the chain's OTA (both olf_ota_lna and olf_ota_flt, each
with its own parameter set), for runs that are too long on transistors: distortion against level
and frequency, multitone records. It is the two-stage Miller OTA written as its equations, with
ddt() only (OpenVAF is continuous-time):

- stage 1: the input pair's current gm1 vid/2, saturating as a tanh at the pair's own current
  (i1max), into node 1 (r1, c1); white and flicker input noise (vn, fc) as currents there;
- the Miller capacitor cc in series with its nulling resistor rz, from node 1 to the output;
- one further pole (tau3) at stage 2's input, for the OTA's poles beyond the second;
- stage 2: class A, a transconductance gm2 into the output (r2 to VOCM, cl to ground); the most
  it sinks is the sink device's quiescent current (isnk), the most it sources isrc, and each output
  device loses its current in triode near its rail (vkn, vkp);
- the input capacitance cin of each input, the output common mode held to vocm (gcm), the bias
  pin as a conductance from vdd (gbias) and the quiescent supply current (idd).

`make model` compiles it (`openvaf model/olf_ota.va -o build/model/olf_ota.osdi`); a deck loads
it with `pre_osdi build/model/olf_ota.osdi` in a .control section before the circuit. Its
parameters are not fixed numbers: the benches `model` and `model_hd3` measure both OTAs at each corner (on the
drawn LNA core's extraction and the filter OTA's schematic) and solves them
(model/extract.tcl); `tclsh model/modelbench.tcl -only cells`, run as a signoff command bench
(as `make records` does), writes the corner's model_cells.spice, whose subcircuits olf_ota_lna
and olf_ota_flt replace the transistor cells port for port. What it holds to the transistors,
at the five corners, is in section 5 (Model); what it does not:

- its HD3 reads 1.9 to 3.8 dB under the transistors' at 2 Vpp differential and 200 kHz, and up to
  7.6 dB under them where the transistors' reaches -55 dBc (2.3 to 3.2 Vpp): near clipping the
  transistors' common-mode loop, acting through the first stage of the class-A OTAs, clips them
  earlier than the model, whose common-mode loop acts at the outputs;
- its large-signal terms were held to the transistors at 200 kHz only;
- its noise is the input pair's, referred to the input; the bias cell's noise, which the model's
  bias pin does not pass on, is not in it;
- it takes no supply or temperature dependence of its own: feed it the corner it runs at.

## 8. Application notes

### Coupling capacitors and the input high-pass

The two 100 nF capacitors on the board block the line's DC: the chip's inputs sit at VOCM, the
line at ground. With the line's 50 ohm and R1 (503 ohm at tt) they make the input high-pass,
1/(2 pi x 100 nF x 553 ohm) = 2.9 kHz (hand figure), which the chain's curve shows at 2.9 to
3.4 kHz (-3 dB from the 100 kHz gain, Figure 1). A larger capacitor lowers the corner and
lengthens the power-up in proportion: the capacitors charge to 0.9 V through R2 + R1 + the line's
50 ohm (about 2.7 kohm, 0.27 ms with 100 nF), and the chain's whole start took 1.06 to 1.40 ms with
100 nF. Only 100 nF was simulated. A mismatch between the two capacitors turns line common mode
into a differential signal near the corner; it was not simulated (both are 100 nF in every bench).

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
through 200 ohm to VOCM. The biquad's OTA drives it, with 76.4 degrees of differential phase
margin at its worst corner. A heavier load was not simulated: hold the ADC's input to this model,
or rerun the loop_bq bench with the real one. The model is linear; the sampling switch's charge
kick back into the outputs was not simulated. Full scale is 1 Vpp differential (0.65 to 1.15 V a
side); the class-A output stages are sized for it at slow_cold.

### Power-up

From zero, with the supply ramped in 10 us and the line ground-referenced, the bias starts before
the supply's 90 % at every corner (startup, bias_live), and the chain reaches its live operating
point within 1.06 to 1.40 ms (chain_start: every OTA's input CM, output CM and differential output
and every bias current near their operating-point values), within the 2 ms project limit; that
operating point's CM lies within 15.8 mV of VOCM, and a 100 kHz tone right after it has
11.69 to 12.30 dB of gain (chain_start_live, chain_start_gain). Each OTA's first stage has a small
always-on sink on its outputs, so that the chain leaves the all-low state in which every OTA's
input pair starts off (design review F1). Allow 2 ms after the supply before using the ADC's
data. The output common mode alone is at VOCM within about 10 us (Figure 5): it does not show
that the chain is ready.

### What the kit does not simulate

- **The high-poly resistor's voltage coefficient.** The kit's model of sky130_fd_pr__res_high_po
  carries its voltage-coefficient lines commented out ("to be verified in the future"), so no
  resistor distortion is simulated: the HD3 figures are the OTAs' alone. The LNA's R1 and R2 see
  the whole signal; a real coefficient adds HD3 (and HD2 under mismatch) that no figure here holds.
- **The high-poly resistor's head temperature coefficient.** The kit's model gives the resistor's
  head (its contacts) no temperature coefficient; -0.43e-3/K stands only in a commented-out line.
  The biquad's units are 58 % head (OleLineFront: design notes, section 8), so a real head
  coefficient would change how its corner drifts with temperature: the biquad's corner has 0.4 %
  of margin at each end of its window at the range's crossings.
- **Noise in transient runs.** ngspice's devices are silent in transient: every noise figure is
  from .noise, small-signal at the operating point.

### Offset and CMRR under mismatch

Both come from the kit's statistical mismatch models, 40 fixed-seed samples at tt, on the chain
with the extracted LNA core. The offset's sigma is 0.19 mV input-referred (0.77 mV at the ADC
input), well under both its limits. CMRR at 100 kHz, with a common-mode source on the line, is
47.8 dB in the worst of the 40 samples, with 15 of the 40 under the stretch row's 60 dB; its
spread is 8 to 10 dB a sample, so the worst of 40 moves by several dB whenever the netlist
changes the draws (section 9). What the samples do not hold: gradients across the die (the kit's
mismatch is random device to device; the drawn LNA core's common-centroid pair and interdigitated
resistors answer gradients there, the filters are not drawn yet); and the filters' MIM arrays,
each of which takes one mismatch draw for the whole array (the units are in parallel, so that is
the array total's spread; OleLineFront: design notes, section 14). The ADC sees the
common-mode remainder too: its own rejection adds to this figure.

## 9. Limits not met, and what is not built yet

From the project's pending list, each still run and printed:

| Row | Limit | Figure | Status |
|---|---|---|---|
| cmrr (stretch) | at least 60 dB at 100 kHz, worst of 40 samples | 47.8 dB (tt, sample 19; 15 of 40 under 60) | missed; a stretch row, printed, gates nothing. 50.9 to 54.6 dB on earlier netlists: a sample's sigma of 8 to 10 dB |
| pm_lna_dm in the drawn core's configuration (kind analog) | at least 55 deg, the LNA's differential loop on the extracted core, loaded by the chain | 77.5 deg worst (fast_hot, -40 C) on the extracted core | open on a tool limit: signoff's kind analog holds a row to the extraction only when every cell its bench lists is drawn, and the filters and the bias are not; the same figure is met in the chain's configuration at all five corners |
| model_hd3 (project row, design review G1) | the model's HD3 at 200 kHz within 3 dB of -55 dBc, at the level where the transistors' reaches -55 dBc | 2.64 to 7.61 dB (met at fast_hot only; the model optimistic) | missed after nine recorded attempts (OleLineFront: design notes, section 16): near clipping the transistors' common-mode loop, acting through the first stage of the class-A OTAs, clips them earlier than the model. Use the model's HD3 near full scale as a lower bound |

Also short of the plan, though under its limit: power, 7.19 mW at tt against the plan's 6.5 mW
target (limit 8 mW).
