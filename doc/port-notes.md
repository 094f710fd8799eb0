# OleLineFront: port notes

What changed from the original ADSL CODEC receiver's equalizer/filter front end, as it is described
in R. Phelps, M. Krasnicki, R. A. Rutenbar, L. R. Carley, J. R. Hellums, "A Case Study of Synthesis
for Industrial-Scale Analog IP: Redesign of the Equalizer/Filter Frontend for an ADSL CODEC",
DAC 2000, sections III and V (the original receiver itself, R. Hester et al., ISSCC 1999, is cited
there and is not held here). The paper's figures used below are the ones typed into the
specification: its LNA gives 6.33 nV/rtHz, 54 degrees of phase margin and 110 MHz at 3.3 V in a
0.6 um CMOS process. Nothing else of the paper was read for this project.

## 1.8 V headroom

| what | original (3.3 V) | here (1.71 to 1.89 V) | why |
|---|---|---|---|
| output swing | (not in the figures held) | 1 Vpp differential, 0.65 to 1.15 V a side | the ADC's full scale at 1.8 V; the second stages stay in saturation at slow_cold |
| common mode | (not in the figures held) | VOCM = 0.9 V from the ADC, at every corner | the ADC is DC-coupled, so its common mode sets the chain's |
| input pair | (not in the figures held) | NMOS, in every OTA | every OTA's input sits at VOCM in steady state; an NMOS pair's Vgs with body effect (about 0.71 V at slow_cold) leaves 0.19 V for its tail; a PMOS pair does not fit under 1.71 V at a 0.9 V input |
| OTA | (not in the figures held) | two-stage Miller, class-A second stage sized at slow_cold | one stage cannot give 60 dB with the 1 Vpp swing at 1.8 V |
| common-mode sensing | (not in the figures held) | resistive (res_high_po with MIM across) into a CM error pair | no headroom for a source-follower sense; resistors add no offset of their own |
| power-up | (not in the figures held) | an always-on start sink on each first-stage output | the line is ground-referenced: each OTA's inputs start near 0 V with the pair off, and the coupling capacitors charge only through the LNA's resistors (design review F1) |

## The kit's resistor and capacitor spreads

res_high_po moves +13.8/-14.8 % in sheet resistance with a +514 ppm/K coefficient; cap_mim_m3_1
moves +-11.5 %; the kit moves them together in its corners. At the CI corners that spreads every
RC product by x1.231 (slow_cold: res and cap high, -40 C) and x0.782 (fast_hot: res and cap low,
85 C); over the whole specified range (res high at 85 C, res low at -40 C) by x1.31 and x0.74.

- Gains are ratios of one unit resistor per block (units in series and parallel), so they do not
  move with the sheet resistance. Only the LNA's ratio against the board's fixed 50 ohm moves:
  +0.08/-0.12 dB at 100 kHz.
- The equalizer's zero and pole move with RC; its lift at 100 kHz runs 0.16 to 0.52 dB over the
  crossings (0.30 dB at tt), and its boost at 1 MHz is held by the x2.556 plateau (design review
  F4). Its zero sits at 333 kHz, not 300, so that the chain's gain is centred over the crossings
  (design notes, section 9).
- The biquad's corner moves with RC: the specification's 1.1 to 1.9 MHz window is 1.73:1 wide.
  With one long resistor unit the crossings spread it 1.80:1 (1.08 to 1.94 MHz); the kit's poly
  head has no temperature coefficient and a smaller process spread than the body, so the biquad's
  resistors are built of short segments (W 5.73, L 0.5, 58 % head), which bring the RC product to
  1.71:1 and the corner to 1.104 to 1.894 MHz over the crossings, 1.427 MHz at tt (design notes,
  section 8; `make crossings` writes doc/crossings.md).
- Filter values are pre-distorted for the transistor OTA at the typical corner, not for an ideal
  amplifier: the OTA's gain-bandwidth droops the biquad's corner by a few percent.

## Bias

A constant-gm (beta-multiplier) reference with a res_high_po resistor: it holds each OTA's gm
against process and temperature, so its currents move with the corner: the plan expected about
x0.55 at slow_cold and x1.7 at fast_hot; the schematic cell gives 7.05 and 14.1 uA
against 10.0 uA at tt (x0.70 and x1.41: its devices run in moderate inversion, not square law),
from scratch .op runs of the cell alone on 2026-12-25. Current-bound targets (class-A ratio,
gain-bandwidth, loop gain) are still set at slow_cold and phase margin at fast_hot (design review
F6).
