# OleLineFront

OleLineFront is the fully differential receive front end of an ADSL modem chip, on SKY130 at
1.8 V (1.71 to 1.89 V, -40 to 85 C): a low-noise amplifier, an active-RC high-frequency
equalizer and an active-RC lowpass biquad, each around a two-stage Miller-compensated fully
differential OTA with resistive-sensing common-mode feedback, and a constant-gm bias with its own
start-up. It takes the line (100 ohm differential, through the board's coupling capacitors) and
drives the chip's DC-coupled ADC, with 12 dB of gain, about 6 dB of boost near 1 MHz against line
loss, and a 1.1 to 1.9 MHz lowpass corner.

```
 line (board)                olf_top
 100 ohm diff EMF,   +--------------------------------------------------------------+
 50 ohm a side,      |  olf_lna              olf_eq               olf_bq             |   ADC input
 100 nF a side  ---->|  -R2/R1, x3.87   -->  shelf: 0 dB LF, -->  MFB lowpass,  ---->|--> (0.5 pF, and
                     |  Cf across R2         6.2 dB at 1 MHz      0 dB DC, 1.42 MHz |    2 pF via 200 ohm)
                     |  olf_ota_lna          olf_ota_flt          olf_ota_flt       |
                     |       ^ib_lna              ^ib_eq               ^ib_bq       |
                     |       +---------- olf_bias (constant-gm + start-up) --------+ |
                     +------------------------------------------ vocm (0.9 V) -------+
```

## Results

The figures below are from the schematic (xschem leaf cells netlisted by the build, SPICE levels
above them; no layout is extracted yet). They are spec/table.md as `signoff run
signoff/olelinefront.toml` left it inside `.ci/run` on a clean clone of commit f80a59e
(2026-12-25; that .ci/run then failed on the Makefile's reading of the verdict line, fixed since;
the green `.ci/run` of commit 90cfe11 gave the same table and values to the last digit), at the typical, slow_cold (ss, 1.71 V, -40 C, passives high) and fast_hot (ff,
1.89 V, 85 C, passives low) corners; "Worst" is the worst corner or sample, "Least" and
"Greatest" the spread. The verdict of that run was SIGNOFF OPEN: the model row has no bench yet
and stands in signoff/pending with every other part not built. At tt: gain 12.05 dB (ac), biquad
corner 1.425 MHz, noise 9.40 / 11.66 nV/rtHz at -40 / 85 C, offset sigma 0.16 mV, HD3 -81.8 dBc,
power 7.20 mW.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential gain from the 100 ohm source's EMF to the ADC input at 100 kHz, with the extracted LNA in the chain | at least 11.5, at most 12.5 | 12.31 | dB | slow_cold | 11.802 | 12.31 | met on the schematic |
| -3 dB frequency of the biquad's own response, biquad output over biquad input, in the chain | at least 1.1, at most 1.9 | 1.1503 | MHz | slow_cold | 1.1503 | 1.8204 | met on the schematic |
| input-referred noise density at 200 kHz, referred to the source's EMF, from .noise with the extracted LNA; worst corner | at most 15 | 11.961 | nV/rtHz | slow_cold temp=85 | 9.0847 | 11.961 | met on the schematic |
| untrimmed input-referred offset: differential output DC over the passband gain, 40-sample mismatch, schematic | at most 3 | 0.15991 | mV | tt, sigma of 40 samples | 0.15991 | 0.15991 | met on the schematic |
| phase margin of the LNA's differential loop, transistors | at least 55 | 78.412 | deg | fast_hot temp=-40 | 78.412 | 88.227 | met on the schematic |
| phase margin of the LNA OTA's common-mode loop, transistors | at least 50 | 69.819 | deg | fast_hot temp=85 | 69.819 | 74.968 | met on the schematic |
| phase margin of the equalizer's differential loop, transistors | at least 55 | 85.621 | deg | fast_hot temp=-40 | 85.621 | 92.118 | met on the schematic |
| phase margin of the equalizer OTA's common-mode loop, transistors | at least 50 | 65.943 | deg | fast_hot temp=85 | 65.943 | 73.683 | met on the schematic |
| phase margin of the biquad's differential loop, transistors | at least 55 | 77.306 | deg | fast_hot temp=-40 | 77.306 | 84.923 | met on the schematic |
| phase margin of the biquad OTA's common-mode loop, transistors | at least 50 | 60.397 | deg | fast_hot temp=85 | 60.397 | 69.357 | met on the schematic |
| third harmonic at 1 Vpp differential output and 200 kHz, transistors | at most -55 | -76.653 | dBc | slow_cold | -84.54 | -76.653 | met on the schematic |
| supply power with no signal, averaged over a window of a transient run | at most 8 | 7.1954 | mW | tt | 7.1954 | 7.1954 | met on the schematic |
| transient gain from the source's EMF to the ADC input of a 100 kHz tone, whole chain, typical corner | at least 11.5, at most 12.5 | 12.047 | dB | tt | 12.047 | 12.047 | met on the schematic |
| transient gain from the source's EMF to the ADC input of a 100 kHz tone, whole chain, every corner | at least 11.5, at most 12.5 | 12.305 | dB | slow_cold | 11.797 | 12.305 | met on the schematic |
| start-up of the constant-gm bias: from the supply's reaching 90 % (ramped from zero in 10 us, every node at 0 V, the whole chain attached) until every bias output current is within 5 % of its final value | at most 20 | 0 | us | tt | 0 | 0 | met on the schematic |
| \|chain gain at 1 MHz with the Verilog-A OTA model - with the transistor OTAs\|, model fed that corner's measured gain, poles, noise and input capacitance | at most 0.5 |  | dB |  |  |  | not measured |
| CMRR at 100 kHz under mismatch, worst of 40 samples | at least 60 | 54.561 | dB | tt sample 38 | 54.561 | 98.131 | missed on the schematic (stretch) |
| untrimmed input-referred offset sigma, 40-sample mismatch | at most 1.5 | 0.15991 | mV | tt, sigma of 40 samples | 0.15991 | 0.15991 | met on the schematic (stretch) |
| design review F1 and second review case 1: from zero, supply ramped in 10 us, line ground-referenced, until every OTA's input CM, output CM and differential output and every bias current stay near the chain's live operating point | at most 2000 | 1494.8 | us | slow_cold | 1157.9 | 1494.8 | met on the schematic |
| second review case 1: the operating point that chain_start settles to is the live one: every OTA's input and output CM within 30 mV of VOCM | at most 30 | 15.727 | mV | fast_hot | 9.1998 | 15.727 | met on the schematic |
| second review case 1: after the start from zero, the 100 kHz tone's gain in the same run | at least 11.5, at most 12.5 | 12.307 | dB | slow_cold | 11.797 | 12.307 | met on the schematic |
| design review F5: the LNA's differential loop at beta 1/3 (R2 tapped for the later gain step), transistors | at least 55 | 64.835 | deg | fast_hot temp=-40 | 64.835 | 74.961 | met on the schematic |

## Use

Two commands, from the project's root:

- `make` netlists the leaf cells from their xschem schematics and runs the chain's benches at the
  typical corner (`signoff sim ... --corner tt`), printing their figures. The mismatch rows run one
  plain sample there.
- `make test` is what CI runs: the measurement procedures' known-answer tests
  (`tclsh tests/meas/all.tcl`), then `signoff run` on every configuration in signoff/.

The project needs `signoff`, the sign-off command installed on this machine: it judges every figure
against the specification's locked limits at the typical, slow and fast corners, with fixed-seed
mismatch where matching matters. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that fails is on the pending list, signoff/pending, which CI prints. It also
needs ngspice, xschem, Tcl 8.6 and the SKY130 kit under $PDK_ROOT; .ci/run installs the Debian
packages among them.

## Where things are

| folder | what |
|---|---|
| xschem/ | the leaf cells, schematics and symbols: olf_ota_lna, olf_ota_flt, olf_bias |
| spice/ | the levels above them: olf_lna, olf_eq, olf_bq, olf_top |
| benches/ | the ngspice decks, one for each bench of the configuration; benches/inc/ holds the line, the ADC input model, the chain and the loop probes |
| meas/ | measurement procedures in Tcl, run as the benches' post steps |
| signoff/ | the configuration, the locked limits (an unchanged copy) and the pending list |
| tests/ | the procedures' known-answer tests (tests/meas/) and their cases (tests/cases/) |
| doc/ | design notes, port notes, the design review's table and its second round |

## Documents

- doc/design-notes.md: each design failure met, with its cause and fix.
- doc/port-notes.md: what changed from the original CODEC's receiver for 1.8 V and for the kit's
  resistor and capacitor spreads.
- doc/review.md: one line for each finding of the design review (F1 to F9): what shows it closed.
- doc/design_review.rst: the cases of the second review of the plan.
