# OleLineFront: the design review's findings and what closes them

One line for each finding F1 to F9 of the design review of the architecture. "The CI run" is the
`signoff run signoff/olelinefront.toml` inside `.ci/run` on a clean clone of commit f80a59e,
2026-12-25 (schematic, corners tt / slow_cold / fast_hot); its figures are in the README's table.
The green `.ci/run` of commit 90cfe11 gave the same values to the last digit.
Every figure here is from the schematic: no block is drawn yet.

| | finding | what shows it closed | status | run |
|---|---|---|---|---|
| F1 | The chain can't power up through empty coupling capacitors; all-low state | An always-on start sink on each first-stage output of all three OTAs (olf_ota_lna MS1/MS2, olf_ota_flt MSp/MSn). The startup bench starts from zero (uic, supply ramped in 10 us, line ground-referenced) and prints t_start_us (locked row startup) and t_chain_us, the time until every OTA's input CM, output CM and differential output and every bias current stay at the live operating point (project row chain_start, at most 2000 us), with op_cm_err_mv (chain_start_live) and the tone's gain in the same run (chain_start_gain); see the second review's case 1 | closed on the schematic: t_start_us 0 at all corners; t_chain_us 1329 / 1495 / 1158 us; op_cm_err_mv 9.2 / 11.8 / 15.7 mV; tone gain 12.05 / 12.31 / 11.80 dB | the CI run, bench startup |
| F2 | Noise budget added wrong; worst corner under-scaled | The noise bench prints each block's input-referred share at 200 kHz (noise_lna_nv, noise_eq_nv, noise_bq_nv, noise_bias_nv; the sum of their powers is checked against the total within 1 %) | closed on the schematic: worst 11.96 nV/rtHz (slow_cold at 85 C: LNA 8.45, equalizer 6.25, biquad 5.72); 9.40 / 11.66 at tt, -40 / 85 C; under the plan's 13.1 and the limit's 15. With the extracted LNA: not yet (pending lna_layout) | the CI run, bench noise (post step meas/noiseshare.tcl) |
| F3 | The OTA model had no measured output impedance | The model is not built yet | open: pending model_bench | none yet |
| F4 | The equalizer gave 5.1 dB at 1 MHz | Rb = 1.4 Ra (7 and 5 units), Rf = Ra + Rb (12 units); the ac bench prints eq_boost_1mhz_db and eq_lift_100k_db | closed on the schematic: boost 6.16 / 6.52 / 5.56 dB, lift at 100 kHz 0.37 / 0.56 / 0.23 dB | the CI run, bench ac |
| F5 | The later gain step would break the LNA's loop | The bench loop_lna_b3 runs the LNA's loops with R2 tapped to 2.2 units (beta 1/3), printing pm_dm; project row pm_lna_dm_beta3 (at least 55 deg, at -40 and 85 C at every corner). The drawn resistor row's room for the taps comes with the layout | closed on the schematic: worst 64.8 deg (fast_hot, -40 C), 69.2 at tt | the CI run, bench loop_lna_b3 |
| F6 | Current-bound targets set at tt, but the bias current runs x0.52 / x1.77 | The tran bench prints each OTA's supply current: they run x0.70 at slow_cold and x1.41 at fast_hot against tt; HD3 is worst at slow_cold | closed on the schematic: i_lna_ma 1.62 / 1.14 / 2.29, i_eq_ma and i_bq_ma 1.17 / 0.82 / 1.66 (tt / slow_cold / fast_hot); HD3 -81.8 / -76.7 / -84.5 dBc; phase margins worst at fast_hot (all rows met) | the CI run, benches tran and hd3 |
| F7 | The power split contradicted the loads and the shared filter cell | olf_ota_flt is one cell sized for the equalizer's load (Rf with the biquad's R1 in parallel), drawing the same current in both uses; the tran bench prints each OTA's current | closed for the loads (pm_eq_dm 85.6 deg worst, HD3 met); power 7.20 mW at tt meets the 8 mW limit but is over the plan's 6.5 mW target and its 7 mW threshold for class-AB output stages: recorded in the design notes | the CI run, bench tran |
| F8 | Phase margin left out each feedback network's input pole | Cf across R2 (LNA, 4.06 pF) and across Rf (equalizer, 3.64 pF), R2 Cf about R1 Cin; the loop benches break the loop in place (Tian's method, real OTA input capacitance) and the six locked margin rows | closed on the schematic: worst DM margins 78.4 (LNA), 85.6 (equalizer), 77.3 (biquad) deg; worst CM margins 69.8, 65.9, 60.4 deg, all at fast_hot | the CI run, benches loop_lna, loop_eq, loop_bq |
| F9 | Biquad tt window and offset budget | The ac bench's post step (meas/f3db.tcl) finds the biquad's own corner; the offset bench's 40 samples | closed on the schematic: corner 1.425 MHz at tt (window 1.37 to 1.47), 1.150 at slow_cold, 1.820 at fast_hot; offset sigma 0.16 mV at tt (40 samples) | the CI run, benches ac and offset |
