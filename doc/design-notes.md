# OleLineFront: design notes

Each design failure met while building the chain, with its cause and its fix, and each attempt at
a row that is still open. Figures name their run: `signoff sim signoff/olelinefront.toml BENCH
--corner C` on 2026-12-25 unless said otherwise; scratch runs are decks outside the project, on the
same models and the same start-up file as signoff's.

## 1. The LNA OTA's output common mode sat 36 mV above VOCM

- Seen: the startup bench's operating-point check (op_cm_err_mv, at most 30 mV) read 35.6 mV at
  tt; a scratch .op of the chain put the LNA's output CM at 0.936 V at tt and 0.952 V at fast_hot,
  and the offset bench's 40 samples spread it from 0.871 to 1.000 V.
- Cause: the CM loop balances only when the CMFB mirror gives the first-stage loads exactly the
  tail's half plus the start sink. The loads (L = 0.5 um) and their diode (L = 0.5 um) sat at
  different drain voltages (1.01 V against 1.17 V source-drain), and the short channel's
  modulation made the mirror's ratio 10.6 instead of 11.5; the error pair then had to carry a
  4 uA imbalance, and its heavy degeneration (about 38 k) turned that into about 100 mV of CM error
  without the kit's hsa behaviour and 36 mV with it.
- Fix: loads and diode at L = 1 um (W = 141 and 12, a ratio of 11.75 that balances with the start
  sink at tt), and the degeneration shortened.
  - First attempt, degeneration W = 0.69 L = 10 (4.6 k): the CM error fell to 3 to 5 mV at all
    three corners, but the CM loop's crossover rose from 3 to 10 MHz and its margin fell to 51.3
    degrees at fast_hot (loop_lna), under the plan's 57.
  - Second attempt, L = 50 (24 k): CM error 3 / 5 / 13 mV at tt / slow_cold / fast_hot (scratch
    .op), CM margin 72.6 degrees at tt and 69.8 at fast_hot, crossover 4.6 MHz at tt. Kept. The
    startup bench now reads op_cm_err_mv 9.2 / 11.8 / 15.7 mV at tt / slow_cold / fast_hot (the
    worst of all OTAs), and the offset bench's LNA CM spread is 0.885 to 0.936 V over 40 samples.

## 2. The LNA's ratio, set last on the chain

- The first cut's R2 of 4.2 units (4 in series and 5 in parallel) gave 11.94 dB at 100 kHz (ac, tt);
  4.25 units (4 in series and 4 in parallel) gives 12.05 dB. With a ratio counted in units, the step
  here is about 0.1 dB, and 4.25 was taken: it also centres the corners better (ac: 12.20 dB at
  slow_cold, 11.68 dB at fast_hot with 4.2 units and the first CMFB).

## 3. Bench faults met on the first runs

- noise: ngspice's `meas` does not work on a noise analysis ("measure limited to tran, dc, sp, or
  ac analysis"); each figure is now a one-point .noise at its own frequency, so that none is
  interpolated off a grid.
- offset, cmrr, hd3: a one-point .ac gives scalars, and indexing them ([0]) is an ngspice error;
  the decks now use the scalar.

## 4. Start-up leg and ngspice's model checks (design review R3)

- Seen: the bias's start-up devices Mpu1 and Mpu2 (pfet W = 0.42 um, L = 20 um) fail ngspice's BSIM
  parameter check at the ss corner (bin 41, W 0.42 to 0.55 um and L 8 to 20.2 um: "Fatal: Pclm =
  -0.00102272 is not positive") in a deck run without `set ng_nomodcheck`; signoff's start-up
  file sets it, so the benches ran, but a user's plain deck stopped at the operating point.
- Cause: that bin's ss parameters are out of the model's own range; the device was legal in size.
- Fix: five pfets W = 0.42 um, L = 7.5 um in series (37.5 um of length in all, against 40), in the
  bin L 4 to 8 um, which passes the check at tt, ss, ff, sf and fs (scratch .op of olf_bias alone,
  2026-12-25). tests/decks/olf_bias_ss.sp is that plain deck at ss, 1.71 V, -40 C, run by
  `make test-decks` in CI: 8.33 uA from each output; the old cell fails it with the Fatal line.
  The startup bench at tt still reads t_start_us 0 (every output within 5 % before the supply's
  90 %) and 10.0 uA at the window's end.

## 5. Still open

- Power 7.2 mW at tt (tran): under the 8 mW limit but over the plan's 6.5 mW target and its 7 mW
  threshold for class-AB output stages. The filter OTAs draw 1.17 mA each and the LNA 1.63 mA. Not
  changed in this issue.
- CMRR (stretch row): 54.6 dB worst of 40 samples at tt, under 60 dB, in the first landing's CI
  run; 47.8 dB (15 of 40 under 60) in the CI run of commit bc21477 with the extracted LNA core.
  The same 40 seeds on earlier netlists of this issue gave 49.2 to 50.9 dB (scratch copies,
  `signoff sim ... cmrr --corner tt`): with a sample sigma of 8 to 10 dB, the worst of 40 moves by
  several dB whenever a netlist change reorders the mismatch draws. See signoff/pending.

## 6. The LNA's feedback network drawn (olf_lna_fb)

- The unit moved from W = 5.73 L = 7.6 to W = 5.7 L = 7.55 (503.2 to 503.0 ohm at tt and 27 C, a
  scratch .op of one unit on the kit's tt models): Magic names a 5.73 um high-poly resistor by the
  kit's fixed-width model, which ngspice runs noiseless (design review G4). The extraction now
  holds the generic sky130_fd_pr__res_high_po, w=5.7 l=7.55, for all 20 units, and each of the 18
  units of R1 and R2 shows in the noise bench's generators (only the two dummies are silent). ac at
  tt: gain_db 12.052 on the schematic before and after, 12.052 with the extracted network.
- Seen: the first drawing failed DRC, 8 mcon spacings under 0.19 um (KLayout ct.2, Magic mcon.2) at
  the tap ring's corners. Cause: each side of the ring carried its own contact strip, and where two
  strips met at a corner their cut arrays, generated apart, came too close. Fix: the upright sides'
  contacts stop 1.2 um short of the corners.
- Seen: the GDS held a 22 x 20 um boundary (235/4) at the origin, outside the cell, and signoff's
  area figure read 15354 um2 instead of 12869. Cause: the kit's MIM generator sets the cell's
  FIXED_BBOX property to the unit it draws, and Magic writes that property to GDS as a boundary.
  Fix: the script drops the property once the devices are placed.
- Seen: on the first DRC-clean drawing the extraction put 10.6 fF between inn and oa_n but 0.8 fF between
  inp and oa_p (and 10.4 fF sum_p to r2n4 against 0.5 fF sum_n to r2p4). Cause: the channel's
  track order was not the same for the two sides. Fix: each input track has its own side's output
  beside it and each summing node its own side's tap (now 10.2 / 10.5 fF and 10.4 / 10.4 fF).
- Open: Magic's extraction adds about 38 fF between the plates of each 20 x 20 um MIM unit (188
  and 189 fF a side, 4.6 % of Cf), the same on a bare unit of the kit's generator (35.8 fF). The
  kit's tech file keeps the MIM layer out of the plane order, so metal4 over metal3 under the top
  plate is counted as wiring on top of the device, whose model already holds its area and
  perimeter. The extracted loop reads a little more lead (loop_lna pm_dm 83.1 deg at tt, -40 C,
  against 82.7 on the schematic). Not changed.

## 7. The crossings, first run (`make crossings`)

- Run: `make crossings` (benches/crossings.tcl: `signoff sim` of ac, loop_lna, loop_eq, loop_bq,
  hd3, noise and startup at 16 crossings: ss and ff, passives low and high, 1.71 and 1.89 V, -40
  and 85 C), schematic, 2026-12-25, on commit 75dbf0f as it stood.
- Seen: bq_corner missed at 8 of the 16: 1.940 MHz (ss, passives low, -40 C, either supply),
  1.910 (ff, low, -40 C), 1.096 (ss, high, 85 C), 1.080 (ff, high, 85 C); window 1.1 to 1.9. The
  gain held, 11.72 dB (ss, low, 1.71 V, -40 C) to 12.41 dB (ff, high, 1.89 V, 85 C), 0.085 dB
  under its maximum. Also chain_start_live missed, 35.1 mV at ss, low, 1.71 V, 85 C (limit 30;
  24.2 at 1.89 V), and signoff did not measure the startup row at ss, low, 1.71 V, -40 C:
  t_start_us = 0.0132 us reads to it as a figure without its unit's prefix. Every other row met.
  Both are open (signoff/pending, crossing_runs); neither moved with the mends below.

## 8. The biquad's corner over the crossings

- Cause, from scratch .op and .ac runs of single units and one MIM unit on signoff's models
  (2026-12-25): the kit's res_high_po is a head element (345.8 ohm um / (w + 0.156), +-12.5 % over
  the res corners) and a body (325 ohm/sq, +13.8/-14.8 %, +0.514e-3/K, tnom 30 C). The head has no
  temperature coefficient in the model that ngspice runs (the -0.43e-3/K stands only in a
  commented-out line): a W=0.69 L=0.5 unit went from 751.2 to 773.0 ohm over -40 to 85 C, which
  is the body alone. The biquad's unit, W=1.41 L=3.137, is 22 % head: it drifted 4.9 % over the
  temperature range, and the poly CD that the kit moves with the MOS corner (+-5.5 nm) moved it
  +-0.8 % between ss and ff. With the MIM's +12.2/-11.6 % (area and edge), the RC product spread
  1.79:1 from (ss, low, -40 C) to (ff, high, 85 C); the OTA added 0.4 % (1.797:1 measured),
  against the window's 1.727:1. The crossings were already centred (geometric mean 1.447 MHz).
- Attempt 1, kept: units whose heads carry most of their value, then re-centred. Each biquad unit
  is now 10 segments W=5.73 L=0.5 in series (olf_bq_ru, 1.011 k at tt): 58 % head, 2.6 % drift,
  +-0.2 % poly CD; R1 = R2 = 4 units and R3 = 1 unit as before. Its spread over the crossings is
  1.346:1 (1.411:1 before), the RC product's 1.708:1. C1 and C2 scaled by 0.989 (C2 16 units of
  30 x 26.5 um, C1 30 units of 30 x 26.81 um) centre the extremes on 1.446 MHz.
  Figures (`make crossings`, 2026-12-25): bq_corner 1.104 MHz (ff, high, 1.71 V, 85 C) to
  1.894 MHz (ss, low, 1.89 V, -40 C), met at all 16 crossings; 1.427 / 1.138 / 1.838 MHz at tt /
  slow_cold / fast_hot (signoff sim ac). The margin is 0.4 % at each end: the passives alone take
  1.708 of the 1.727 that the window allows, and W=5.73 at L=0.5 is about the greatest head
  share the kit's least length allows (an unbounded width gives 59 %). What is left is the OTA's
  0.4 %, which a filter OTA with more loop gain at the corner would take back. W = 5.73 is one of
  the kit's fixed widths, which Magic would extract as a noiseless model (design review G4): the
  filters are not drawn, and a drawing of them must take the segments off that width.
- Side effects, signoff sim at tt / slow_cold / fast_hot with this and the equalizer's change
  below, against the same runs on commit 75dbf0f: pm_bq_dm 80.8 / 83.9 / 77.1 degrees (80.9 /
  84.1 / 77.3), pm_bq_cm 65.2 / 69.3 / 60.4 (65.3 / 69.4 / 60.4); noise at 85 C 11.77 / 12.10 /
  11.31 nV/rtHz (11.66 / 11.96 / 11.23; the lower lift gives the equalizer's and biquad's noise
  less gain to be divided by); HD3 -81.5 / -76.4 / -84.4 dBc (-81.8 / -76.7 / -84.5). Offset
  sigma 0.162 mV and CMRR worst 54.3 dB (sample 38; stretch, still unmet) over 40 samples at tt
  (0.160 mV and 54.6 dB in the CI run).

## 9. The gain centred with the equalizer's lift

- Cause: the gain at 100 kHz is the LNA's plus the equalizer's lift, and both rise with the RC
  corner; the lift ran 0.20 to 0.62 dB over the crossings (zero 300 kHz, plateau x2.4), so the
  gain ran 11.72 to 12.41 dB, centred on 12.07 with 0.085 dB left at the top.
- Fix, kept: zero at 333 kHz and plateau x2.556 (Rb = 1.556 Ra): the lift at tt falls from 0.37
  to 0.30 dB, and the boost at 1 MHz stays 6.23 dB (6.16 before). Units W=2.85 L=4.15 (616 ohm):
  Ra 4.5 units (4 in series and 2 in parallel), Rb 7, Rf 11.5 (11 and 2 in parallel), Cb 61 units
  of 30 x 30 um (110.9 pF; was 71). A first cut at x2.5 (Ra 4, Rb 6, Rf 10 units of 709 ohm, Cb
  62 units) centred the gain as well but gave 6.12 dB of boost at tt (signoff sim ac, scratch
  copy), and was not kept.
  Figures (`make crossings`, 2026-12-25): gain 11.68 dB (ss, low, 1.71 V, -40 C) to 12.31 dB (ff,
  high, 1.89 V, 85 C), margins 0.18 and 0.19 dB; 11.99 / 12.21 / 11.76 dB at tt / slow_cold /
  fast_hot (ac; tran 11.98 / 12.21 / 11.75), boost 6.23 / 6.72 / 5.49 dB, lift 0.30 / 0.46 /
  0.18 dB; pm_eq_dm 89.1 / 91.5 / 86.3 degrees (88.4 / 90.8 / 85.6). The LNA's extraction and its new unit will move
  these figures: the crossings should be run again then.

## 10. The filter OTA's CM pair ran out of headroom at ss, 1.71 V, 85 C

- Seen: chain_start_live missed at the crossing ss, passives low, 1.71 V, 85 C: 35.1 mV against 30
  (`make crossings`, section 7; the same in `signoff sim signoff/olelinefront.toml offset --corner
  slow_lowrc --at vdd=1.71 --at temp=85`, op_cm_err_mv 35.1). The worst node was the equalizer's
  output CM (34.1 mV), then the biquad's input and output.
- Cause, from the operating point of that run: the CMFB diode MC3 (pfet W 18, L 2) took a Vsg of
  1.40 V at 56 uA there, so its drain, the sense pair MC1's drain, sat at 0.31 V while MC1's source
  sat at 0.21 V: Vds 0.10 V against a Vdsat of 0.14 V. MC1 was in triode and the CM loop's gain fell.
  Halving the LNA's degeneration (section 11) did not move it: the error was the filter OTA's.
- First attempt, not kept: the start sinks MSp and MSn at L = 1 like the bias diode (36.5 mV; not
  the cause).
- Second attempt, not kept: loads and diodes twice as wide (M3 W 144, MC3 W 36, L 2): 22.9 mV at
  the crossing, but the CM loop's margin fell to 52.1 degrees at fast_hot (loop_bq), its vcmfb
  pole lowered by the doubled gate area.
- Third attempt, kept: loads M3p, M3n and diodes MC3, MC4 at L = 1.5 (W unchanged, ratio 4 kept):
  22.9 to 24.9 mV at the crossing, and the vcmfb node's smaller gate area raised the CM loop's
  margin: pm_bq_cm 69.9 and pm_eq_cm 74.9 degrees at fast_hot (60.4 and 66.0 before); noise at
  slow_cold, 85 C 12.12 nV/rtHz (12.10), HD3 -76.3 dBc at slow_cold (-76.4). Scratch copy,
  `signoff sim ... --corner C`, 2026-12-25.

## 11. The LNA OTA's output CM under mismatch

- Seen: the new row offset_live (every OTA's CM within 30 mV of VOCM at the offset bench's
  operating point, every one of 40 samples) missed: 33.8 mV at tt, sample 40, 3 of 40 over
  (`signoff sim signoff/olelinefront.toml offset --corner tt`, 2026-12-25). The LNA's output CM
  was the one off; section 1 had already seen its 40-sample spread reach 36 mV.
- Cause: DC sensitivities of the LNA's output CM to a 1 mV step on each gate (scratch .op of the
  chain, gate sources added to a copy of the cell): CMFB tail MCT1 -10.0, CMFB diode MC3 -5.8, main
  tail MT +11.2, each load M3/M4 +2.9, error pair MC1/MC2 about 1. With the kit's mismatch
  (sw_mm_vth0 3.36 mV um for nfets, 5.86 for pfets, over sqrt(W L)), MC3 (W 12) and MCT1 (W 20)
  give 9.8 and 7.5 mV of CM sigma. The 24 k degeneration between the CM pair's sources turns each
  tail's current error straight into CM error (the pair's gm is about 71 uS).
- Fix, kept: the degeneration halved to 12.0 k (two units W 0.75 L 12.76 in place of L 26.65,
  same drawn place): offset_live 18.5 mV worst of 40 (sigma 3.1 mV), the CM loop's margin 64.9
  degrees at tt and 59.6 at its worst corner, slow_lowrc (schematic, 2026-12-25); section 1's
  4.6 k had given 51 degrees. The drawn cell passes DRC and LVS with it (`signoff run
  signoff/olf_lna.toml --only drc,lvs`).

## 12. The LNA's OTA drawn (olf_ota_lna)

- The cell is 161.0 x 181.2 um (signoff's area figure 29193 um2); with olf_lna_fb (155.0 x 82.9 um)
  the core holds about 42,000 um2, 5 % over the plan's 200 x 200 um target. The two Miller-cap
  arrays lie over the input quad, mirror-symmetric, so that both sides' gates and drains sit under
  them alike; the extracted plate-to-pair coupling nets about 1 fF onto the inputs and 10 fF onto
  each first-stage output. A first drawing with the arrays beside the quad was 162 x 237 um.
- Schematic changes for the drawing: the estimated wire loads went; the pair's nf 20 -> 50 and
  M8/M9's 8 -> 24 as drawn; RZP/RZN W 5.73 L 4 -> W 5 L 3.33 (299 ohm, off the kit's fixed width,
  design review G4); RCMP/RCMN as 4 series units W 1.5 L 31 (27.9 k a side); RDEG as 2 series
  units W 0.75. `signoff extract` holds only the generic models (746 nfet and 100 pfet fingers,
  12 res_high_po, 14 MIMs).
- Seen: Magic's full rules found 180 LU.2 places (N-diff more than 15 um from a P-tap) on a first
  quad of 40 um fingers. Fix: four sub-rows of 20 um fingers with taps between them.
- Seen: 8180 DRC errors from device cells left in build/layout by an earlier run, which Magic's
  `load` read back and the generator drew over. Fix: the script deletes its own .mag files first
  and saves none.
- Seen: rpm.1a between resistor units at 2.2 um pitch, each its own cell. Fix: 2.8 um pitch.
- Seen: every high-poly resistor read back as res_generic_po and LVS failed: a `drc check` before
  `gds write` drops the RPM layer (86/20) from the GDS in Magic 8.3.629. Fix: the GDS is written
  before Magic's own DRC.
- Seen: LVS put the CMFB tails' gates on a net of their own (a via stack missing). Fixed.
- Open, not changed: Magic's extraction adds about 483 fF between outp and zp (and outn and zn),
  its metal4-over-metal3 rate over the MIM arrays, which the MIM model already holds: Cc reads
  about 4 % high on the extraction (the same as section 6's Cf), pessimistic for the margins.

## 13. The noise post step on the extraction

- Seen: the noise bench at tt took 225 to 239 s a temperature on the extracted core, against a few
  seconds on the schematic; its ngspice run took about a minute of it.
- Cause: meas/noiseshare.tcl looked for each generator's parts by comparing every name with every
  other: 14,347 names on the extraction (746 fingers in the LNA's OTA alone), some 2e8 comparisons.
- Fix: each name's prefixes at its '.' and '_' are looked up in a dictionary of the generators'
  names; the same totals (its known-answer tests unchanged) in 0.6 s.

## 14. The filters' MIM arrays made with m= (design review R5)

- The equalizer's Cb (61 units) and the biquad's C1 (30) and C2 (16) are each one instance with
  mult=N and m=N. The kit's model draws the capacitance's mismatch as sw_mm_cmim / sqrt(w l mult)
  (4.7e-3 um), so the one shared draw of an instance with mult=N has the spread of N independent
  units' sum: 0.016 % for one 30 x 30 um unit, 0.002 % for Cb. Only the array's total reaches the
  circuit (its units are in parallel between the same two nets), so repeating the instances would
  change no figure's statistics. Against the resistors' 0.6 to 1.0 % a unit (sw_mm 2.06e-2 um over
  sqrt(w l)), capacitor mismatch bears on CMRR and offset by less than a hundredth; the arrays stay
  as they are. olf_lna_fb's Cf is drawn and netlisted unit by unit.

## 15. The loop bench's operating point with the extracted LNA core

- Seen: in the first CI run with the drawn core (`.ci/run` on a clean clone of commit 2a35f67,
  2026-12-25), loop_lna at slow_lowrc and -40 C gave no figure: "|T| never crosses 1 between 1000
  and 2e+09 Hz (-20.5 to -35 dB)"; the rows pm_lna_dm and pm_lna_cm failed there for want of it.
- Cause: the deck's .op did not converge (dynamic and true gmin stepping and source stepping all
  failed in ngspice's log) and ngspice went on from the last iterate, the LNA's all-low state:
  outputs at 0.60 V, summing nodes at 0.19 V, pair off. The same corner on the schematic, and
  every other bench at that corner on the extraction (offset_live, chain_start_live), found the
  live state; the circuit leaves the all-low state from zero (chain_start).
- Fix: the four loop decks set each OTA's inputs and outputs to VOCM as the solver's starting
  point (.nodeset); source stepping then completes and the loop reads 77.1 degrees (DM) and 58.9
  (CM) there (`signoff sim signoff/olelinefront.toml loop_lna --corner slow_lowrc`). A loop bench
  whose .op still falls elsewhere keeps failing as it did here: its |T| finds no crossing.

## 16. The OTA model (model/olf_ota.va) and its bench

What was built: the two-stage Miller macromodel of both OTAs, its parameters solved at every corner
from the OTA's own figures (model/extract.tcl), and the benches `model` and `model_hd3`
(model/modelbench.tcl), which run the chain's .ac, its three differential loops and its .noise
(`model`), or an HD3 staircase (`model_hd3`), on the transistors and on the model. The figures
below are from `signoff sim build/sch.toml model --corner C --samples 0` (the HD3 from the single
bench `model` of that time, which ran both; build/sch.toml: the project's configuration without the layout keys and
faults, so every cell from its schematic; 2026-12-25) unless a line names the extracted run.

- **The unloaded OTA's response is not a two-pole one.** Seen: the first characterisation (outputs
  loaded only by the DC feedback's 1 GH) gave |H| of the LNA OTA falling to 1.07 at 100 MHz and
  rising again to 1.5 at 1 GHz: the Miller capacitor's feedforward, with no load to damp it, so the
  fit found no unity-gain crossing. Fix: 5 pF on each output during the characterisation (the
  chain always loads its OTAs), which the solve takes out again (clx); the response then falls
  through unity near 100 MHz.
- **The two-pole fit alone leaves the split between the stages free.** The open-loop gain and the
  output impedance of the ideal two-stage circuit depend on six combinations of its seven
  elements, and the output impedance at 1 MHz adds nothing that the second pole does not already
  give (Re 1/Zout = 1/r2 + gm2 cc/(c1 + cc) and p2 = gm2 cc/((c1 + cc)(cl + c1 cc/(c1 + cc))) come
  from the same three values). Fix: the solve fits the model's whole half circuit (gm1, r1, c1,
  cc, rz, gm2, r2, cl) to the measured H, stage 1's gain A1 and Zout from 10 Hz to twice the
  unity-gain frequency (Levenberg-Marquardt on the logarithms, a fixed 80 steps), starting from
  the textbook relations; its known-answer tests recover every element within 1 % from a known
  set's responses (tests/meas/extract.test).
- **Excess phase.** Seen: with two poles and the Miller zero the model's phase at 25 to 40 MHz was
  5 to 9 degrees less than the LNA OTA's (-94.6 against -103.9 degrees at 40 MHz, tt): the poles
  beyond the second. Fix: one more pole, tau3, at stage 2's input, fitted with the rest; the
  difference fell to about 3 degrees there, and every loop's margin now agrees within 1.7 degrees
  and its unity-gain frequency within 3.5 % at the five corners.
- **What the fit leaves.** The OTA's own unity-gain frequency with the characterisation's 5 pF
  reads 7 to 13 % lower on the model (the CI run of 901e998: LNA OTA 92.5 against 104.3 MHz at tt,
  filter OTA 76.8 against 80.1): above about 60 MHz the transistors' response flattens (the Miller
  capacitor's feedforward and the poles beyond tau3), where the model's keeps falling. The chain's
  loops cross at 9 to 46 MHz, where the two agree (rows model_ugf_*, model_dpm_*).
- **Noise counted its flicker part twice.** Seen: model_noise read 0.37 dB at tt. Cause: the
  model took the density at 200 kHz as its white level and added the flicker corner on top. Fix:
  white level and corner solved from both densities (S(1k)/S(200k) = (1 + fc/1k)/(1 + fc/200k));
  model_noise 0.0005 dB.
- **The output stage's current measured on its own devices.** Seen: with the outputs held at
  VOCM and the inputs overdriven, the sink current read -3.7 mA at fast_hot: with the outputs held,
  the CMFB has no loop, and stage 1's common mode ran to a rail and turned the source devices on.
  Fix: the output stage's sink devices (at their quiescent gate voltage) and source devices (at
  full drive) simulated on their own, at the corner's models, from the cell's own netlist lines
  (the schematic's one device, the extraction's fingers).
- **HD3 at the transistors' -55 dBc level: not met (row model_hd3, 3 dB).** The model carries the
  input pair's tanh and the class-A output stage (sink current isnk, source current limit, each
  device's triode near its rail). Attempts (tt, schematic; dhd3_db = |model HD3 + 55| at the
  level where the transistors' HD3 reaches -55 dBc, 2.82 Vpp):
  1. tanh limits only (output current saturating at isnk and isrc): 7.09 dB, the model too linear.
  2. with each output device's triode (tanh(vout/vkn), tanh((vdd - vout)/vkp)), vkp from the
     source device at full drive: 14.1 dB (vkp 0.40 V, a knee far too soft).
  3. vkp from the source device's quiescent saturation voltage (0.514 vdsat): 4.75 dB.
  4. the source device as a square law, so that the two sides' difference stays linear until
     cut-off: 14.1 dB.
  5. the source device in EKV's ln^2 law at its measured gm/Id: 12.9 dB.
  6. 5 with the sink device's output conductance in its current: 15.6 dB.
  7. 3 with the sink device's output conductance: 6.4 dB.
  8. the source device's exponential law (gm/Id 12 /V, as a forced-current sweep of the LNA OTA
     showed over -0.06 to +0.13 V of gate drive): 13.9 dB.
  9. the output common-mode loop closed through stage 1, as the transistors' CMFB moves the
     first stage's loads (gcm = gm1/4): the model clipped at 2.6 Vpp (-19 dBc), no level to
     compare; with gcm = gm1 the transient stopped (timestep too small).
  Kept: 3, with the output devices measured on their own: 5.02 dB at tt, 2.83 at fast_hot, 3.80
  at fast_highrc. Analysis: with the LNA OTA alone on the model (filters on transistors) the
  chain gave -60.7 dBc at 2.8 Vpp, with the filters' OTAs alone on the model -61.4, all on
  transistors -56.2, all on the model -60.3: both OTAs carry about half of the distortion, and the
  transistors' hard clip at 3.2 Vpp (-39.5 dBc) is the biquad's OTA, whose source device still
  carries 98 uA at the output's negative peak (0.12 V) while its gate stops at 0.875 V (a .tran
  of the transistor chain at 3.2 Vpp). That points at the common-mode loop pulling both
  first-stage outputs down as the class-A outputs' common mode sags, which attempt 9 reproduced
  too strongly. In the CI run of commit 5e3cfed (extracted LNA core) the row reads 5.02 (tt), 5.51
  (slow_cold), 2.64 (fast_hot), 7.61 (slow_lowrc) and 3.64 dB (fast_highrc), at levels of 2.26 to
  3.22 Vpp; at 2 Vpp the model reads 1.9 to 3.8 dB under the transistors. The model's HD3 is
  optimistic, most where the transistors clip; the row stays in signoff/pending with these figures.
- **The planted fault flt_cc_row** (tests/faults/flt_cc_row.patch: the filter OTA's Cc at 2 of its
  6 units), shown failing before it was entered: on a patched copy, `signoff sim build/sch.toml
  model --corner tt` fed the model a GBW of 131 MHz and a second pole at 216 MHz (72 and 874
  MHz unpatched), and model_pm_bq read 27.6 degrees against its 55 (82.6 unpatched).

## 17. The long records on the OTA model (`make records`)

- Seen: on the first cut of model/records.tcl (model chain, hand-written stand-in cells, tt, scratch
  run, 2026-12-25), HD3 at 200 kHz and 1 Vpp read -85.1 dBc and HD2 -81.8 dBc after benches/hd3.sp's
  30 us of settling; read over 300 to 330 us the same run gave -100.8 and -124 dBc. A symmetric fully
  differential chain makes no HD2: the -82 dBc was the bench's own.
- Cause: a sine started at phase 0 leaves the line's 100 nF coupling capacitors away from their
  steady state; the offset decays with their R C (about 55 us, the chain's 3 kHz input corner)
  through the whole chain, and a decay inside a window of whole periods leaks into every bin,
  about 2 exp(-Ts/tau) / (h (w tau)^2) of the tone at harmonic h: -82 dBc at 200 kHz after 30 us,
  -53 dBc at 50 kHz at once.
- Fix, in model/records.tcl: each tone starts at the phase ph = -arg(1 - Hc), Hc the capacitors'
  share of the EMF from the .ac that also scales the level, so that the .op leaves the capacitors
  where the steady state has them; 20 periods (at least 20 us) of settling. HD2 then reads -163 to
  -223 dBc on the stand-in runs. The multitone's phases are fixed, so a pulse source in series with
  its EMF starts it at the capacitors' steady-state voltage and steps to zero in 1 ns; the
  off-grid bins (model/mtpr.tcl's floor_db) then sit 113 to 128 dB under the tones on both chains.
- The same leak was in CI's hd3 bench. Its run at tt (`signoff sim signoff/olelinefront.toml hd3
  --corner tt`, extracted core) read HD3 -80.88 dBc and HD2 -82.13 dBc; scratch copies of its deck
  on the same netlist read -80.00 / -112.0 dBc started at the zero-current phase and -80.02 / -112.6
  dBc run to 362 us and read from 300 us: the row's figure was 0.9 dB optimistic. Fix: benches/hd3.sp
  starts its tone at the same phase; on the schematic cells at tt (`signoff sim build/sch.toml hd3
  --corner tt`) it reads HD3 -80.53 dBc and HD2 -155.6 dBc (-81.47 and -82.02 before).
  The model bench's HD3 staircase still starts at phase 0: at its -55 dBc levels the leak (about
  -82 dBc of the first step, 2 Vpp) is 27 dB under the figure it reads.
- The multitone's step, checked with the floor: at 20 ns steps (tt) the off-grid bins sat only 103
  dB under the tones and the empty bin read 96.3 dB (model) and 95.2 dB (transistors); at the 2 ns
  kept, 113.6 and 113.2 dB of floor and 93.9 and 91.1 dB in the empty bin. A ratio within about
  10 dB of its floor is the record's, not the chain's.
- The first `make records` with model/modelbench.tcl stopped at fast_hot: the output stage's
  currents were then read with the OTA's outputs held at VOCM, where the CMFB has no loop (section
  16); read from the output devices on their own, the bench runs at every corner.

## 18. CI's time (design review H8)

- Seen: CI on a clean clone of 81c7e0d took 36.7 min on 8 cores and 202 CPU-minutes, which would
  run past 100 of CI's 120 minutes on a 2-core machine.
- Cause, found by timing single benches (`/usr/bin/time signoff sim signoff/olelinefront.toml
  BENCH --corner C`, extracted LNA core, 2026-12-25): the operating point. With only the OTAs'
  sums and outputs set by .nodeset, Newton failed on the chain with the extracted core, and ngspice
  fell back on dynamic and true gmin stepping and then source stepping: 35 to 56 s of analysis time
  an operating point at tt and fast_hot, 26 to 170 s at slow_cold and slow_lowrc. Each loop bench
  solves three of them (its two AC runs for the differential loop and one for the CM loop), each
  chain bench at least one. A loop bench took 176 CPU-s a corner (two temperatures); the AC points
  themselves cost little (halving them saved 3 %).
- Fix: Newton starts near the live operating point (benches/inc/chain.spice for the chain decks,
  benches/inc/start/ for the loop decks and tran): the nodes under a PMOS diode or load as vdd less a
  guessed Vsg, the NMOS gates, tails and CM pair sources as values. The first guess (typical values)
  converged at tt and fast_hot but not at slow_cold or slow_lowrc, whose PMOS Vsg are 0.07 to 0.13 V
  larger; scratch runs of the chain's .op found Newton's basin about 0.1 V wide there, so the Vsg
  guesses sit 0.06 V above typical and the NMOS gates 0.04 V above: the .op converges directly, in
  0.3 to 0.6 s, at all five corners (scratch copies of the probe deck, 2026-12-25). The loop
  bench loop_eq: 176 to 27 CPU-s a corner, the same margins to the last digit (86.2689 deg at
  fast_hot). The starting point changes nothing that is judged: the rows offset_live and
  chain_start_live still hold each bench's operating point to the live one.
- The transients at coarser steps, each checked against its old figure:
  - tran: step limit 20 to 100 ns; power 7.2023 mW and gain 11.981 dB at tt, as before; 133 to
    about 30 CPU-s of ngspice.
  - hd3: step 10 to 40 ns and three periods of settling instead of six, from the steady-state
    phase: -80.0255 dBc at tt (-80.027 before) and -74.669 at slow_cold (-74.668); 143 to 45 CPU-s.
  - chain_start: step limit 0.2 to 1 us; t_chain_us 1232.6 at tt as before, op_cm_err 8.6955 mV as
    before, tone gain 11.992 dB (11.981 at 0.2 us); 203 to 91 CPU-s. At 2 us the equalizer's
    differential output kept a 13 mV integration offset and never settled: not taken.
    A breakpoint train that held the step at 0.2 us during the tone alone took 185 CPU-s: not taken.
  - startup: step 0.05 to 0.1 us; t_start_us 0 and bias_live 10.003 uA at tt, 7.046 at slow_cold.
- The model benches (section 16): model 345 to 76 CPU-s and model_hd3 526 to 74 CPU-s at tt, their
  transistor decks started from the characterisation's operating point and the HD3 staircase at
  2 periods a level and 50 ns (the same HD3 within 0.05 dB as 4 periods at 10 ns, tt).

## 19. Headroom at the crossings (third design review)

- Seen: the bias's output cascodes out of saturation at ss, passives low, 1.71 V, 85 C (vds - vdsat
  -109 mV for the filters' outputs, -40 mV for the LNA's), and the filter OTAs' CM sense pair at its
  edge (44 mV); the sf crossing at 1.71 V, 85 C was close behind (bench headroom of `make
  crossings`, `signoff sim build/crossings/crossings_ss.toml headroom --corner ss_low_1v71_85c`,
  2026-12-25).
- Cause: the OTAs' PMOS bias diodes sat at 1.34 V of Vsg there (the filter OTA's MPB0, W 6 L 2 at
  14 uA), so the bias output's node was 0.374 V, under the 0.37 V that its cascode and mirror need
  in saturation (vdsat 0.18 and 0.19 V); the filter OTA's CMFB diode MC3 sat at 1.32 V, leaving the
  CM pair's drain at 0.386 V over its 0.21 V source.
- Fix: the filter OTA's MPB0/MPB1 four times as wide (W 24 and 48, the ratio kept) and its CMFB
  mirror twice (MC3/MC4 W 36, M3p/M3n W 144, the ratio kept): the filter outputs' cascodes +108 mV
  and the CM pair +170 mV at that crossing. The equalizer's CM loop moved from 74.2 to 67.6 deg
  at its worst corner (loop_eq, slow_lowrc) and the biquad's to 61.7 (loop_bq, slow_lowrc); the
  biquad's corner 1.1042 MHz at fast_highrc (1.1041 before); noise 12.183 nV/rtHz at its worst
  corner (12.168 before).

## 20. The LNA with the line open and under the line's common mode (design review H1, H2)

Runs: `signoff sim build/h_lna/sch.toml BENCH --corner C --samples 0`, a scratch configuration with
the project's and the locked rows, no layout keys (every cell from its schematic), at the five CI
corners and the 32 ss, ff, sf and fs crossings; 2026-12-25.

- **H1, seen:** with the line unplugged (bench loop_lna_open: 2 pF from each pin to ground) the
  LNA's differential loop held 44.1 deg at its worst crossing (sf, passives low, 1.71 V, -40 C).
- **H1, cause:** beta(s) = (G2 + s Cf)/(G2 + Ga + s (Cf + Cin)); with the line open Ga goes to
  zero, so beta is 1 at low frequency and falls to Cf/(Cf + Cin) through a pole-zero doublet
  (zero G2/Cf at 18 MHz, pole 4.9 times lower) just under the loop's crossover: some 30 deg.
- **H1, fix:** Cf doubled (10 MIM units of 20 x 20 um a side, 8.1 pF) puts the zero at 9 MHz,
  under the crossover, and halves the doublet's ratio. Worst open margin 63.8 deg (ss, passives
  low, 1.71 V, -40 C); 64.8 to 71.3 at the CI corners. The open line costs the CM loop 3 to 4 deg
  (row pm_lna_cm_open, 55.3 worst). With the line the DM margin rose (90.4 deg worst); the loop at
  beta 1/3 (loop_lna_b3, its own Cf now 10 units too) 76.5.
- **H1, attempts** (worst open DM margin / gain margin):
  1. Cf 8 units: 56.4.
  2. M8/M9 at L 0.15 alone: 46.4.
  3. Cf 8, 9, 10 units with M8 at L 0.15: 58.7, 61.8, 64.3.
  4. Cf 10 with M8 at L 0.18: 63.8 / 12.0 dB. Kept.
  5. The input pair halved (Cgg 16 to 8.5 pF a side), with M8 at L 0.15, Cf 8, Cc 5 units, or the
     nulling resistor at L 4.5 to 9: 59.3 to 82.7 deg, but the gain margin fell to 9.2 to 13.3 dB
     and noise rose to 12.68 nV/rtHz; with M8 at L 0.18 (60.0 / 12.6 dB) the OTA model's two-pole
     fit failed at slow_cold and fast_highrc (its nulling zero cancelled the second pole: "the fit's
     poles are not two real left-half-plane poles"). Not taken: the pair stays 4 x W 1000 a side.
- **H2, seen:** 1 Vpp at the ADC at 200 kHz with a 0.2 V pk CM tone at 50 kHz on both EMFs (bench
  cm_tone) gave a -53.0 dBc product at sf, passives low, 1.71 V, -40 C.
- **H2, cause:** there the second stage's Vsg (1.18 V) left the input pair 0.24 V of vds, which the
  0.16 V of line CM at the OTA's inputs (0.8 of the line's) squeezes.
- **H2, fix:** M8/M9 at L 0.18 (from 0.25) lower their Vsg by about 0.1 V: 0.33 V of vds, and the
  product -61.5 dBc at its worst crossing (sf, passives high, 1.71 V, -40 C); -64.3 to -71.5 at the
  CI corners. L 0.15 gave -62.7. What remains: the line's CM current (about 76 uA pk a side through
  R1 + R2) moves M8's current by about +-20 %, which a probe run put at -63.4 dBc at the LNA's output.
- **The pins' common-mode range:** at the worst crossing (sf, passives low, 1.71 V, -40 C) the
  product reaches -55 dBc at 0.306 V pk on each EMF (`--at acm=` 0.28 / 0.30 / 0.305 / 0.31 /
  0.32 / 0.34 V: -56.78 / -55.43 / -55.07 / -54.71 / -53.96 / -52.32 dBc); at sf, passives high,
  about 0.313 V; at 0.34 V six other corners stay at or under -56.2 dBc. Run again on the final
  cells (the OTAs' bias diodes widened, section 19): -56.79 / -55.44 / -55.08 / -54.72 / -53.96
  dBc at 0.28 / 0.30 / 0.305 / 0.31 / 0.32 V (`signoff sim build/crossings/crossings_sf.toml
  cm_tone --corner sf_low_1v71_m40c --at acm=...`, 2026-12-25): the same 0.306 V pk.
- **cm_tone's operating points.** First cut: `.option gminsteps=0` in the deck, so that ngspice
  went from Newton straight to source stepping (4 s an operating point instead of 22 s, on the same
  point, before the benches started Newton near the live point). Seen in `make crossings` at
  6352ae8: cm_tone read -51.7 and -45.0 dBc at fs, passives low, -40 C (1.71 and 1.89 V), with the
  record's own floor at -70 and -65 dBc instead of -130 to -140. Cause: there the starting guess is
  too far off (slow PMOS and fast NMOS at -40 C), Newton failed, and with gmin stepping left out
  source stepping failed too, in all three operating points; ngspice then ran the transient from
  no operating point and its settling filled the record. Fix: gmin stepping kept (the guess makes
  Newton converge directly at the CI corners): -70.3 and -67.8 dBc there, floors -140 and -139 dBc
  (`signoff sim build/crossings/crossings_fs.toml cm_tone --corner fs_low_1v89_m40c,fs_low_1v71_m40c`,
  2026-12-25), and every crossing met in `make crossings` at 0d2410d (-61.6 dBc at worst).

## 21. The LNA core's layout repaired (design review H4, H5, H6)

- **Seen (the review):** the drawn OTA's supply rings were open in metal at every corner, so its
  current crossed tap diffusion, which LVS takes as a wire; M8/M9 reached vdd and the output trunks
  through one via1 and one via2 each (0.55 mA against 0.29 and 0.48 mA a cut at 90 C) on 0.29 um
  metal1; the feedback network's 0.5 um metal2 tracks added 26 ohm to R1 (5 %) and side n was side
  p shifted, not mirrored (RC extraction: a wiring-only CMRR of 57.73 dB at tt); no end dummies on
  the CMFB sense row and the device rows; M3/M4 46 um apart; pins as point labels inside the cell.
- **Fix:** both cells redrawn by parametric scripts (every count and size at the script's top; two
  scratch trials with other counts passed DRC, LVS and the supply check without floorplan edits).
  - olf_ota_lna: every ring's li and metal1 run round its corners; a p+ frame under 2 um of metal1
    up both sides; a rail under each NMOS row (the lowest one the vss pin at the bottom edge); the
    n+ ring's top bar is the vdd rail (2 um metal1 under 2.4 um metal2) out to both edges. Dummies at
    every row end and a sense resistor unit at both ends of the sense row (LVS drops 36 nfet and 4
    pfet fingers and 2 units). M3/M4 one A B B A ... diffusion: their gate centroids 0.056 um apart.
    Pins: the metal3 lanes' top ends, a metal4 vocm line, the vdd rail's ends, the bottom rail.
  - olf_lna_fb: side n is side p turned 180 deg, 2 um tracks at 2.6 um pitch, Cf of side p above
    the row and of side n below it; extracted with parasitics = "rc" (it has no MOS), the OTA "c".
  - Each supply one piece of metal: meas/supply.tcl counts the pieces of li, metal1 to metal4 and
    their cuts that hold a supply's label or reach its taps, diffusion left out, from a flat CIF dump
    that `make layout` writes (bench supplies, rows supply_ota_vdd, supply_ota_vss, supply_fb_vss,
    at most 1). The first drawing gives vdd 4 and vss 13 pieces; the repaired one 1, 1 and 1.
  - cmrr_drawn (the cmrr bench with no mismatch, at least 80 dB): 133.70 / 130.63 / 136.97 /
    135.50 / 131.57 dB at tt / slow_cold / fast_hot / slow_lowrc / fast_highrc on the repaired core
    (`signoff sim signoff/olelinefront.toml cmrr --samples 0`, before the LNA's new sizes).
- **Seen on the way:** the OTA's first redraw had 72 Magic DRC errors (metal2 spacing where a strap
  started at a lane's inner edge; mcon.2 and licon.2 where the side bars' contacts met the band's
  tap bar): straps from the lane's outer edge, side contacts 0.5 um clear of the bar ends. The
  matching bench found "0 resistor units on side p" under rc extraction, which splits each net into
  NET__label pieces: the bench reads a copy of the netlist with the pieces renamed to their nets. A
  trial with Cc 3 x 2 and RZ L 2.5 failed LVS (the Cc bar short of the outer columns, RZ's head via
  stack on the nb line): the bar spans every column and RZ and the CCM link clear the nb line.
  With rc extraction the feedback network's two dummies' heads sit on two pieces of vss and show
  about 1e-13 nV in the noise bench, so the noise post step's unit count now takes a floor 60 dB
  under the noisiest unit (meas/noiseshare.tcl, with its known-answer case).
- **Current table.** Currents from the OTA's operating point at fast_hot, where they are highest (a
  scratch .op of the chain on the schematic netlists, `signoff sim build/h_layout/op/op.toml op_lna
  --corner fast_hot --schematic`, 2026-12-25): M8/M9 0.790 mA, M10/M11 0.791, MT 0.614, M3/M4 0.314;
  vdd 2.29 mA, vss 2.28 mA in all. Capacity: via1 0.29 and via2 0.48 mA a cut (the kit, 90 C);
  metal1 1 mA/um (design); metal2 2.8 and metal3 6.8 mA/um (tech LEF). Cut counts from the flat dump.

  | path | drawn | mA | capacity mA | ratio |
  |---|---|---|---|---|
  | vdd rail, metal1 (half the row alone) | 2.0 um | 1.145 | 2.0 | 0.57 |
  | vdd rail, metal2 | 2.4 um | 1.145 (2.29 fed from one edge) | 6.72 | 0.17 (0.34) |
  | vdd rail corner via1 groups | 25 cuts | 1.145 | 7.25 | 0.16 |
  | vdd rail via1 groups along the row | 15 cuts x 6 | <= 0.314 | 4.35 | 0.07 |
  | vdd ring side, metal1 | 2.0 um | 0.790 | 2.0 | 0.40 |
  | M8/M9 source strap, metal2 | 1.6 um | 0.790 | 4.48 | 0.18 |
  | M8/M9 source strap to ring, via1 | 20 cuts | 0.790 | 5.80 | 0.14 |
  | M8/M9 each source/drain strip, via1 | 3 cuts | 0.066 | 0.87 | 0.08 |
  | M8/M9 drain strap, metal2 | 1.6 um | 0.790 | 4.48 | 0.18 |
  | M8/M9 drain to lane, via2 | 6 cuts | 0.790 | 2.88 | 0.27 |
  | outp/outn lanes, metal3 | 1.0 um | 0.790 | 6.8 | 0.12 |
  | M10/M11 unit drain strap, metal2 | 1.0 um | 0.395 | 2.8 | 0.14 |
  | M10/M11 unit to lane, via2 | 4 cuts | 0.395 | 1.92 | 0.21 |
  | M10/M11 each drain strip, via1 | 1 cut | 0.014 | 0.29 | 0.05 |
  | sinks rails, metal1 (metal2) | 1.6 (1.6) um | 0.791 | 1.6 (4.48) | 0.49 (0.18) |
  | rail via1 groups | 12 cuts | <= 0.791 | 3.48 | 0.23 |
  | tail-row rail, metal1 | 1.6 um | 0.643 | 1.6 | 0.40 |
  | bottom rail (vss pin), metal1 (metal2) | 3.0 (3.0) um | 1.14 | 3.0 (8.4) | 0.38 (0.14) |
  | bottom rail via1 groups | 24 cuts | <= 1.14 | 6.96 | 0.16 |
  | vss frame a side, metal1 | 2.0 um | 0.744 (1.488 from one side) | 2.0 | 0.37 (0.74) |
  | quad tail rails, metal1 | 1.0 um | 0.307 | 1.0 | 0.31 |
  | tail lines, metal1 (half the tail in one) | 0.6 um | 0.307 | 0.6 | 0.51 |
  | tail-line via1 groups | 3 cuts | 0.307 | 0.87 | 0.35 |
  | tail drops, metal2 | 0.8 um | 0.307 | 2.24 | 0.14 |
  | MT drain strap half, metal2 | 0.8 um | 0.307 | 2.24 | 0.14 |
  | M3/M4 drain straps, metal2 | 0.8 um | 0.314 | 2.24 | 0.14 |
  | M3/M4 straps to lanes, via2 | 4 cuts | 0.314 | 1.92 | 0.16 |
  | M3/M4 each drain strip, via1 | 1 cut | 0.027 | 0.29 | 0.09 |
  | quad x1p/x1n straps to lanes, via2 | 4 cuts | 0.077 | 1.92 | 0.04 |

  Worst ratio 0.57 (the vdd rail's metal1, counted as if it carried half the row alone); worst via
  group 0.35.
- **Area:** olf_ota_lna 171.8 x 185.25 um (31,826 um2, from 29,193), olf_lna_fb 155.3 x 100.4 um
  (15,592 um2, from 12,869) before Cf was doubled: the sinks rows' dummies widen the OTA and the
  2 um tracks heighten the network. The core exceeds the plan's 200 x 200 um target in sum.

## 22. The model's large-signal equations (design review H7)

Runs: `signoff sim signoff/olelinefront.toml model_hd3 --corner C` on the extracted LNA core of the
time (before the LNA's new sizes), 2026-12-25; figures dhd3_db at tt / slow_cold / fast_hot /
slow_lowrc / fast_highrc, against 3 dB. They continue section 16's attempts 1 to 9.

- **The review's finding:** the output CM term gcm x (CM error) entered at the outputs with no
  limit, so in differential swing the CM correction bypassed the class-A limit; the source device's
  share of r2 (50 to 62 % of it) never turned off; its knee vkp was far sharper than the devices'
  (M5 keeps 0.86 of its current at 0.3 V of vsd, the model 1.00); gcm was assumed equal to gm2.
- **What the model now is** (model/olf_ota.va's header states each equation): the CM correction
  enters each side's stage-2 drive, y = gm2 v(n2) + gcm v(ncm), through one pole (v(ncm) =
  ecm/(1 + s tauc)), so it passes the output stage's limit, and the outputs rest at their measured
  level vq = vocm + vcmo; the source device carries ip tanh((vdd - vout)/vkp') (1 + lamp (vq -
  vout)), its share of 1/r2 following its current and gone at cut-off, its knee vkp' = vkp
  (ip/isnk)^kv following its drive; the sink device isnk tanh(vout/vkn) (1 + lamn (vout - vq)).
  model/extract.tcl fits each device's knee, output conductance and current from a drain sweep at
  its quiescent gate (triode), the knee's exponent against current (knee_exp, from five gate
  voltages), and gcm and the pole from the OTA's measured CM loop gain over 40 kHz to 4 MHz
  (cm_loop, 0.07 to 0.36 dB rms); each with known-answer tests (tests/meas/extract.test).
- **Attempts** (continuing section 16):
  10. The review's four fixes with a flat gcm (the measured |Tcm| at 400 kHz): 0.78 / 3.19 / 3.26 /
      1.87 / 2.80; the model clipped too hard (3.2 Vpp at tt: -33.6 against -45.3 dBc): its flat
      loop gain of 12 to 17 reaches past 100 MHz, where the transistors' falls as 1/f.
  11. 10 with a pole on the correction fitted to log|Tcm|: 1.37 / 2.87 / 3.07 / 1.91 / 2.75
      (a model-only rerun on attempt 10's transistor staircases).
  12. 11 with the sink device measured the same way and the outputs' rest level (4 to 16 mV above
      VOCM): 4.12 / 3.20 / 3.34 / 3.55 / 2.59. The old vkn, taken at 0.15 V, counted the sink's
      output conductance twice (at fast_hot the model's sink gave 353 uA at 0.11 V, the
      transistor's 450 uA), so attempts 10 and 11 met four corners only through that error.
  13. 12 with the source device's knee following its current (kv 0.33 to 0.39): 2.92 / 2.98 /
      0.76 / 3.45 / 0.66. Kept. Also tried as model-only reruns: the source device in square law
      (6.5 to 10 dB optimistic), in an EKV-type law fitted to its current against gate voltage (3.2
      to 5.2 dB), its knee growing as the square root of its current on attempt 11 (tt 0.27,
      fast_hot 4.78).
  With the LNA's final sizes (section 20) the CI run of commit 6352ae8 (extracted core) reads
  0.008 / 1.74 / 9.30 / 2.86 / 4.92 dB: met at three corners. The LNA's M8/M9 at L 0.18 fit a knee
  exponent of 1.21 at fast_hot (velocity saturation), where the model misses most. Two slips on the
  way: the extraction's bound on that exponent (0 to 1) and the Verilog-A parameter's range refused
  1.21, so the bench model gave no figure at fast_hot in two CI runs; both now allow 0 to 2. And a
  model figure of 4.74 dB at tt, read in a scratch run before the last, came from a compiled model
  left over from before the new equations (`signoff sim` does not rebuild it; `make model` does):
  not a figure of this model.
- **Cause left:** at 2.0 to 2.8 Vpp the LNA's OTA model is about 2 dB too linear at its own output
  (tt, 2.0 Vpp: -74.5 dBc on the model against -72.6 on the transistors), and the equalizer's lift
  at 600 kHz adds about 3.3 dB on the way to the chain's output. On the model at 2.0 Vpp the chain
  gives -77.3 dBc with the LNA's OTA made linear, -71.2 with the filter OTAs made linear, -68.4 with
  neither. The stage-2 drive the transistors need has h3/h1 of 2.71 % (equalizer) and 2.27 % (LNA),
  against 2.27 % and 2.10 % on the model.
- **Which OTA distorts at 2 to 3 Vpp: the equalizer's.** The model_hd3 transistor staircase at tt
  (extracted core, 50 ns, 2 periods a level) with each block's output and each filter OTA's M5
  current saved (a scratch deck, `ngspice -b`, 2026-12-25):

  | chain level | LNA output | equalizer output | chain | equalizer M5 (of 378 uA) | biquad M5 |
  |---|---|---|---|---|---|
  | 2.0 Vpp | -72.6 dBc | -66.5 | -66.0 | 151 to 603 uA | 219 to 535 uA |
  | 2.8 Vpp | -63.4 | -56.6 | -56.2 | 55 to 691 | 151 to 597 |
  | 3.2 Vpp | -57.2 | -45.9 | -45.3 | 0 to 735 | 111 to 627 |

  The equalizer's OTA adds the distortion after the LNA and its source device reaches cut-off at
  3.2 Vpp; the biquad's never falls below 85 uA. Under 2.8 Vpp the LNA's own HD3, lifted by the
  equalizer, is a large part of the total.
- **The benches' time** (CPU at tt): model 345 to 76 s, model_hd3 526 to 74 s. The transistor
  decks start from the characterisation's operating point (each OTA's .op gives .nodeset lines for
  wherever a deck puts that OTA); the staircase at 2 periods a level and 50 ns gave the same HD3
  within 0.05 dB as 4 periods at 10 ns (tt). The model chain's decks leave the benches' own
  starting points out (they name the transistor OTAs' inner nodes).
- **The records run again** on the final cells and model (`make records` at 6352ae8 with the records'
  model-chain fix then uncommitted, 55 min with the machine shared; doc/records.md). The first try
  stopped at every corner: the records' model chain included benches/inc/chain.spice with the
  transistor OTAs' starting points, whose expression values on nodes the model lacks stop ngspice;
  model/records.tcl now writes a copy of the chain file without them (known-answer tests in
  tests/meas/records.test). HD3 at 1 Vpp, worst over 50 kHz to 1 MHz: -76.5 / -70.1 / -75.6 dBc
  at tt / slow_cold / fast_hot; missing-tone ratio 116.6 / 76.1 / 86.3 dB on the model against
  93.5 / 79.8 / 92.5 dB on the transistors in the same runs.

## 23. The filter OTA and the bias drawn (stage 5; design review J4)

Runs: `make layout` (Magic 8.3, the kit's generators), `signoff run signoff/olf_flt.toml`,
`signoff/olf_bias.toml` and `signoff/olf_lna.toml` on the working tree of commit 6339559
(2026-12-25): SIGNOFF PASS, all three; `signoff sim signoff/olelinefront.toml ac --corner C
--samples 0` for the biquad's corner.
- **Shared procs.** The LNA OTA's drawing procs (boxes, vias, via groups, straps, tap bars, rings,
  labels, device cells, fingers, gate bars) moved to layout/draw.tcl, which olf_ota_lna.tcl,
  olf_ota_flt.tcl and olf_bias.tcl source; so did, once the filter OTA was drawn from the LNA's
  floorplan, the two OTAs' common parts (the input quad, the crossed sink rows, the rails, the
  gate channels) and every script's write-and-check tail. After each move the four cells' flat
  extractions and flat dumps came out identical, byte for byte but for the dump's date line.
  olf_lna_fb keeps its own four procs. The OTAs' PMOS rows and CMFB bands differ in their devices
  and stay in each script.
- **olf_ota_flt**, 153.0 x 166.6 um (25,490 um2): two sink rows (M6p, M6n crossed); the quad ring
  with the tail row and the input pair as an ABBA over BAAB quad of 16 units (12 fingers of W 10,
  L 2), CCp and CCn (2 x 3 MIM units of 29 x 25 a side) over it; three PMOS rows, each with M3p/M3n
  interleaved in its middle (48, 32 and 16 fingers) and M5, MC3/MC4 and MPB0/MPB1 beside them; the
  CMFB band (the sense row D P N N P RDC P N N P D in a p+ ring, MC1/MTC1 and MC2/MTC2 beside it,
  CCMp/CCMn above, RZp/RZn in rings outside). 741 MOS fingers (44 of them dummies), 13 resistor
  units, 14 MIMs. Pair centroid 0 um (row pair_centroid); vdd and vss one piece each.
- **olf_bias**, 54.8 x 47.3 um (2,592 um2): a unit row D M2 M2 Mo_lna M1 Mo_eq Mo_bq M2 M2 D (W 16
  L 4 units, the nbias mirror interdigitated), a cascode row D Mco_lna Mc1 Mco_eq Mco_bq D with
  Mcb, Minj over Mpd and Rs as D Rs1 Rs2 Rs3 D; in one n-well D M3 M4 Mb M4 M3 D (W 8 L 2 units) and
  the pull-up stack Mpu1..5; 23 devices as 28 units and 8 dummies; the outputs' lanes end on the top
  edge.
- **Schematics changed with the drawing:** every estimated wire load (Cw_*) is gone from both (a
  drawn cell's extraction gives its own; they would fail LVS). Every res_high_po left the kit's
  fixed widths, which Magic extracts as the fixed-width models that ngspice runs noiseless (design
  review G4), each at a length that keeps its value with the model's head terms: the filter OTA's
  RZ W 5.73 L 6.8 to W 5 L 5.78 (457.9 to 458.3 ohm), RDC W 1.41 L 16.6 to W 1.5 L 17.73 (4101.0 to
  4100.6 ohm), RCM one W 0.69 L 84 unit to four W 0.75 L 22 in series a side (40.09 kohm both, the
  same heads on the schematic and the layout); the bias's Rs W 1.41 L 8.9 to W 1.5 L 9.54 (2327.6
  ohm both; outputs -0.003 % at tt). No MOS size changed.
- **Failures met while drawing (Magic DRC, LVS):**
  - capm.11 (MIM to other metal3, 1.34 um): the filter OTA's cms metal3 line ran 0.4 um above the
    CCM MIMs (10 errors). CCM moved down 0.5 um and the line kept 1.4 um over the capm.
  - li.3, licon.2, mcon.2 where the PMOS rows' rails met the n+ ring's sides (32 errors): the rails
    run the ring's full width with their contacts 0.6 um in from the ends; the bias's p+ bar between
    its rows likewise (its contacts 0.5 um in, as `ring` keeps its side bars').
  - met1.6 at M5's gate bars: the LNA's M8 pattern (top pads on odd fingers, bottom on even) does
    not hold at L 0.3, where the generator's end pads were left as lone metal1: both bars span every
    finger. met1.2 at MPB0's diode: its gate bar runs to the last strip.
  - The bias's two end dummies had one name, so each row's left dummy was placed on its right one
    (Magic refused the copy; LVS drops dummies, so it would not have shown): names Dl and Dr.
  - The planted fault's one-row Miller array failed LVS: the top plates' metal4 stubs started under
    the generator's column joiner, which at one row ends 0.06 um under the metal3, so the plates
    floated. The stubs now start from the generator's own metal4 edge, read from the drawn cell.
- **Currents (design review H4's rule, the kit's figures at 90 C).** The filter OTA's from a .op of
  its schematic at fast_hot (ff, passives low, 1.89 V, 85 C; 2.00 mA from vdd; M5 and M6 0.64 mA
  each, MT 0.52, M3 0.27), metal counted at 1 mA/um: worst ratios 0.65 (MT's drain strap, 0.52 mA
  on 0.8 um of metal2), 0.50 (the vdd rail's metal1, 1.0 mA a side on 2.0 um), 0.40 (M5's source
  and drain straps, 1.6 um of metal2), 0.34 (the bottom rail, 2.02 mA on 3.0 um of metal1 and 3.0
  of metal2); via groups at most 0.22 of their cuts' capacity (M5's drains to their lane, 0.64 mA
  on 6 via2 cuts). The
  bias carries 14.1 uA an output and 78 uA in all at fast_hot: minimum widths and single cuts, at
  most 0.27 mA/um (its vss ring's 0.29 um metal1) and 5 % of a via1 cut. Each script prints its
  strap and via-group lines in its log (build/layout/CELL.log).
- **Bias currents on both views (J4).** The benches read the bias's outputs through 0 V sources at
  olf_top's level (Vib_lna, Vib_eq, Vib_bq), not from the bias's devices, which the extraction
  renames. Only the bench headroom, a bench of `make crossings` on schematics, still probes devices
  by name. The extracted bias against its schematic (plain start-up decks, the kit's nominal
  passives): 9.9999 / 8.2975 / 11.3878 uA against 10.0045 / 8.3312 / 11.3637 at tt / ss, -40 C,
  1.71 V / ff, 85 C, 1.89 V. signoff run of olf_bias.toml: startup 0 us, bias_live 7.02 uA worst
  (slow_cold), the fault bias_startup_leg caught.
- **The circuit faults in both views.** flt_cc_row sets CCp/CCn to MF=2 in the schematic and the
  Miller array to one row (CC_NY 1) in the layout script; bias_startup_leg moves Minj's drain to
  nbias in the schematic and Minj's drain stub from the pbias lane to the nbias lane beside it in
  the script. Each was applied in a scratch copy: DRC zero and LVS matched there, the dead bias
  stayed at 11 / 1.3 / 45 pA at tt / ss / ff. KLayout's DRC was not run on the patched copies.
- **The biquad's corner re-centred (H3's interim fix).** On the four extractions the corner's ends
  came to 1.10455 MHz (fast_highrc) and 1.89458 MHz (slow_lowrc), 0.41 % and 0.29 % inside the
  window (schematic filter OTA with wire loads: 1.1042 and 1.8935). C1's and C2's unit lengths went
  up by 0.075 % (26.81 to 26.83 um, 26.5 to 26.52 um): 1.1037 / 1.8932 MHz, 0.34 % and 0.36 %, and
  1.4263 MHz at tt. The gain's ends moved under 0.001 dB (11.679 and 12.274 dB), so the
  equalizer's capacitors stay.
- **Not checked:** the filter OTA's sense row's order (D P N N P RDC P N N P D, read once from the
  flat extraction when drawn) has no row: meas/matching.tcl's row mode takes a cell whose
  resistors are one row, and this cell also holds RZp and RZn. Antennas were not checked on either
  new cell.

## 24. The board's coupling pair, the band's noise, the supply (design review K1, K2, K3)

Runs: `signoff sim signoff/olelinefront.toml cm_tone_5pct --corner C` and `cm_tone --corner tt
--at line_cn=90n` on the cells of commit 52d9e0d (schematic filter OTA and bias), `noise --corner
fast_highrc`, and `make datasheet`'s curve_psr (2026-12-25).
- **K1.** The line model takes its coupling pair as parameters (line_cp, line_cn, 100 nF each by
  default; a deck that sets either again after the include wins). The bench cm_tone_5pct is
  cm_tone with side n at 95 nF, held by the project row cm_tone_5pct (at most -55 dBc) at every
  corner: -60.3 / -61.2 / -59.4 / -59.0 / -61.5 dBc at tt / slow_cold / fast_hot / slow_lowrc /
  fast_highrc. The 10 % pair reproduces the review's -53.8 dBc at tt (-53.81). The datasheet asks
  for the pair within 5 % (C0G or film).
  - Seen: with the pair apart the record's floor rises from -134 to about -91 dBc (5 %) and -84 dBc
    (10 %): cm_tone sets the CM tone's start phase from side p alone, so side n starts off its
    steady state and a decaying differential term remains. It stays 30 dB under the product (at
    most about 0.3 dB on the figure); not changed.
- **K2.** The noise bench also prints vn_138k_nv, the downstream band's low edge: 13.00 nV/rtHz at
  fast_highrc, 85 C (10.52 at -40 C), the band's worst (the curve falls to about 10.3 near
  0.75 MHz and reads 10.6 at 1.104 MHz). The datasheet's noise curve reaches 10 kHz and adds
  fast_highrc, 85 C.
- **K3.** curve_psr (a 1 V ac tone on vdd, 10 kHz to 2 MHz, tt, no mismatch and 3 fixed-seed
  samples) in `make datasheet`, outside CI; the datasheet gives both rejections. No row.
- **Failures met:**
  - The noise plot with a fourth curve and the band's lines came to 44 to 45 kB in gnuplot's png
    terminal, over the curves' 40 kB bound (24-bit colour): `notruecolor` (a colour map) in
    doc/curves/style.gp gives 10 to 15 kB for every plot; the four-line caption moved up from 0.075
    to 0.1 of the height so that it is not clipped.
  - The supply bench read its figures off the `ac dec 20` grid, which lands at 100.1 kHz and
    1.002 MHz: it reads them with `meas ac ... find ... at=`, as the ac bench does.
  - doc/curves/curves.tcl's figure check expected one number, but `signoff sim` prints a range for
    sample runs (LO..HI): one check takes both forms and refuses "none"; the samples' data are read
    from their C_sample_K folders.

## 25. Every chain row on the layout, and CI's time

Runs: `.ci/run` on clean clones of e7e0bc3, aba6333, 3ac6f05 and dd94e58 (2026-12-25, empty HOME), green; the three
drawn blocks' configurations SIGNOFF PASS, the chain's SIGNOFF OPEN with only pending rows open.
- **The binding rows on the layout against the last run with the filters and the bias from their
  schematics** (the CI run of 6352ae8), worst over the five corners (and 40 samples where asked):

  | row | 6352ae8 (LNA core drawn) | e7e0bc3 (every leaf drawn) | limit |
  |---|---|---|---|
  | gain (ac) | 11.678 dB, slow_lowrc | 11.679 dB, slow_lowrc | 11.5 to 12.5 |
  | bq_corner | 1.1042 / 1.8935 MHz | 1.1037 / 1.8932 MHz | 1.1 to 1.9 |
  | noise, 200 kHz | 12.234 nV/rtHz | 12.228 nV/rtHz | 15 |
  | offset sigma | 0.152 mV | 0.191 mV | 3 |
  | pm_lna_dm / pm_lna_cm | 88.62 / 58.12 deg | 88.57 / 58.09 deg | 55 / 50 |
  | pm_eq_dm / pm_eq_cm | 86.28 / 67.56 deg | 84.44 / 66.40 deg | 55 / 50 |
  | pm_bq_dm / pm_bq_cm | 76.34 / 61.74 deg | 74.96 / 60.68 deg | 55 / 50 |
  | hd3 | -75.05 dBc | -74.63 dBc | -55 |
  | power, tt | 7.211 mW | 7.208 mW | 8 |
  | function (tran gain) | 11.673 dB | 11.673 dB | 11.5 to 12.5 |
  | startup | 0 us | 0 us | 20 |
  | model (1 MHz) | 0.0145 dB | 0.0133 dB | 0.5 |

  The filter OTA's wiring costs its loops 1 to 2 degrees; the offset's sigma moved with the new
  mismatch draws (each finger of the extraction draws its own).
- **`make crossings`** at 033eb5d runs the 32 crossings on the schematics (headroom probes the
  schematics' device names): every row met, the biquad's corner 1.1033 to 1.8921 MHz, the gain
  11.674 to 12.302 dB. The schematics no longer carry the wire-load estimates, and the corner there
  sits 0.03 % under the extraction's at the low end.
- **CI's time.** 16 min 51 s on 8 cores and 105.8 CPU-minutes for aba6333 (107.1 for e7e0bc3,
  115.4 for 3ac6f05 with the same benches), against 35 to 60 CPU-minutes before; 15 min 30 s and
  95.4 CPU-minutes for dd94e58, after the two cuts below, every figure within 2e-5 of e7e0bc3's. Cause: the extraction keeps every MOS finger a device, so
  the chain holds 898 (the LNA's OTA) + 2 x 768 (the filter OTA) + 36 (the bias) devices where the
  schematics held 26 an OTA. An ac sample at tt (ngspice's rusage): 5.1 s expanding subcircuits
  and parameters (every kit device is a subcircuit), 1.9 s parsing, 0.3 s for the operating point,
  0.75 s for the whole sweep; a loop run 23 s; `make crossings` on schematics takes 6 CPU-minutes
  for 352 bench runs. Taken out: each loop bench's two resets, which loaded and expanded the whole
  circuit again (the three injections now switch by their sources' AC magnitude, same figures to
  the last digit; 46 to 39 CPU-s a loop run at tt), and KLU as the solver in every chain and loop
  deck but the noise bench (about a tenth of a run; every figure at the five corners within 2e-5).
  Tried and not kept: 20 points a decade in the loop benches in place of 40 (39 to 36 CPU-s a run:
  the sweep is not the cost). Left as levers: a merged extraction of the project's own (parallel
  fingers as one device, signoff's `extracted =`, which meas/matching.tcl's finger counts would then
  have to read), the filter OTA's class-A sinks and tail drawn as 10 um fingers in place of 5 um
  (about 130 fewer devices an instance), and the faults' reruns.
