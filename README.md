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

RESULTS_TABLE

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
