OleLineFront: the design review's table
=======================================

One line for each case the design review of the plan found (F1 to F9), the second review's case
1, the second stage's findings (G1 to G4 of its reviewer, R1 to R6 from reading and running the
first landing), the third stage's (H1 to H9 from the review of the built chain, J1 to J5 from
the review of the plan's later stages) and the fourth stage's (K1 to K5, from the review of the
robust chain). Each line gives the case, its severity (high: a binding
row or the chain's function would fail; medium: a row, a check or a later part would be wrong or
weaker than it reads; low: a slip of plan or bookkeeping), the fix or the reason there is none,
the test or run that covers it, and its status.

"The CI run" is the `signoff run` of both configurations inside `.ci/run` on a clean clone of
commit 6352ae8 (2026-12-25), at the corners tt, slow_cold, fast_hot, slow_lowrc and fast_highrc,
with the LNA core (olf_ota_lna, olf_lna_fb) simulated from its extraction and the filters and the
bias from their schematics; its figures are in the README's table. Lines F1 to R6 were written
from the CI run of a7ce876 and keep its figures unless a line says otherwise. "The crossings" is
`make crossings` (doc/crossings.md: 32 crossings of ss, ff, sf and fs, every cell from its
schematic); the lines H1 and H2 quote its run named there. "The drawn run" is the `signoff run` of
the four configurations inside `.ci/run` on a clean clone of commit e7e0bc3 (2026-12-25), with all
four leaves (olf_ota_lna, olf_lna_fb, olf_ota_flt, olf_bias) simulated from their extractions; the
lines H3, J4 and K1 to K5 quote it, and its figures are in the README's table.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 30 20 15

   * - Case
     - What was found
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - F1
     - The chain can't power up through empty coupling capacitors; an all-low state
     - high
     - An always-on start sink on each first-stage output of all three OTAs; the bias's own
       start-up leg
     - chain_start bench, rows chain_start, chain_start_live, chain_start_gain; startup bench,
       rows startup and bias_live
     - closed: startup 0 us and bias_live 7.04 to 14.13 uA at all five corners; chain_start 1062 to 1398 us, chain_start_live 9.3 to 15.8 mV, tone gain 11.69 to 12.30 dB (the CI run); at the crossings chain_start at most 1417 us and chain_start_live at most 24.9 mV, after the filter OTA's CMFB mend (design notes, section 10)
   * - F2
     - The noise budget was added wrong and its worst corner under-scaled
     - medium
     - Budget re-split; the noise bench splits the density at 200 kHz into each block's
       input-referred share (meas/noiseshare.tcl, the shares checked against the total)
     - noise bench, row noise (extracted LNA core)
     - closed: 12.17 nV/rtHz worst (fast_highrc, 85 C) on the extracted core, 9.53 / 11.80 at tt, -40 / 85 C (the CI run); at tt and 85 C the LNA's share is 7.99, the equalizer's 6.35, the biquad's 5.91 (`make tt`, 2026-12-25)
   * - F3
     - The OTA model had no measured output impedance
     - high
     - The model (model/olf_ota.va) is the two-stage Miller macromodel; the bench `model` measures
       each OTA's output impedance (and its response, stage 1's gain and its input capacitance) at
       its operating point, and the solve fits the model's half circuit to them (model/extract.tcl)
     - bench model, locked row model and the G1 rows (known-answer tests in
       tests/meas/extract.test)
     - closed: err_1mhz_db 0.001 to 0.011 dB at the five corners, against 0.5; the output
       impedance at 1 MHz is 187 to 225 ohm (LNA OTA) and 220 to 280 ohm (filter OTA) (the CI run)
   * - F4
     - The equalizer gave 5.1 dB at 1 MHz, not about 6
     - medium
     - Plateau x2.556 (Rb = 1.556 Ra), zero at 333 kHz (re-centred for the gain, design notes,
       section 9); the ac bench prints eq_boost_1mhz_db and eq_lift_100k_db
     - ac bench
     - closed: boost at 1 MHz 6.23 dB at tt, 5.30 to 6.81 over the five corners; lift at 100 kHz 0.30 dB at tt, 0.16 to 0.51 (the CI run)
   * - F5
     - The later gain step would break the LNA's loop and gain window
     - medium
     - The LNA OTA holds 55 degrees at beta 1/3; R2's taps are ports of the drawn olf_lna_fb
     - loop_lna_b3 bench, row pm_lna_dm_beta3; LVS of olf_lna_fb with its taps
     - closed: 62.9 degrees worst (slow_lowrc, -40 C) on the extracted core, the CI run; the taps are 8 of olf_lna_fb's 15 ports, matched by LVS
   * - F6
     - Current-bound targets set at tt, while the constant-gm bias's current runs x0.5 to x1.8
     - high
     - Class-A ratio, GBW and loop gain sized at slow_cold, margins at fast_hot
     - hd3 and tran benches, the margin rows, at every corner
     - closed: HD3 -74.7 dBc worst (slow_cold), the LNA OTA's supply current 1.13 / 1.62 / 2.31 mA at slow_cold / tt / fast_hot; every margin row met (the CI run)
   * - F7
     - The power split contradicted the loads and the shared filter cell
     - medium
     - olf_ota_flt sized for the equalizer's heavier load, the same cell in both filters
     - tran bench (each OTA's supply current), row power
     - closed for the loads; power 7.19 mW at tt (the CI run) against the plan's 6.5 mW target (limit 8): recorded in
       the design notes, section 5
   * - F8
     - Phase margin left out each feedback network's input pole
     - high
     - Cf across R2 (LNA) and across Rf (equalizer); loops broken in place with the real OTA
       input capacitance
     - loop_lna, loop_eq, loop_bq benches, the six locked margin rows
     - closed: worst DM margins 77.1 (LNA), 86.2 (equalizer), 76.4 (biquad) degrees, CM 58.3, 74.2, 68.6, all at slow_lowrc (the CI run)
   * - F9
     - The biquad's tt window and the offset budget
     - low
     - Window and budget corrected in the plan; the ac bench's post step finds the biquad's own
       corner
     - ac bench, rows bq_corner and offset
     - closed: corner 1.427 MHz at tt, 1.104 to 1.894 over the five corners; offset sigma 0.19 mV over 40 samples (the CI run)
   * - Case 1
     - The chain's start-up check passed with the LNA stuck off (second review of the plan)
     - high
     - chain_start times every OTA's input CM, output CM and differential output and every bias
       current against the live operating point, which op_cm_err_mv shows live; a tone in the
       same run
     - chain_start bench, rows chain_start, chain_start_live, chain_start_gain
     - closed: as F1; the chain_start bench runs the extracted core
   * - G1
     - The model row alone can't fail: the chain's gain at 1 MHz is set by its passives
     - high
     - Project rows on the model bench: each differential loop's unity-gain frequency and margin,
       the input noise and the HD3 at the transistors' -55 dBc level, model against transistors;
       and the model's own margins of the filter loops, which the circuit fault moves
     - benches model and model_hd3, rows model_ugf_lna/eq/bq, model_dpm_lna/eq/bq, model_noise, model_hd3,
       model_pm_eq, model_pm_bq; fault flt_cc_row
     - closed for the loops and the noise: unity-gain frequency within 0.45 to 2.97 %, margin
       within 0.36 to 1.62 degrees, noise at 200 kHz within 0.0007 dB at the five corners (the CI
       run). HD3 open: 2.6 to 7.6 dB against 3 after nine recorded attempts (design notes, section
       16; signoff/pending: olelinefront:spec:model_hd3)
   * - G2
     - Circuit faults go dark once the LNA is drawn
     - medium
     - Circuit faults planted in cells still simulated from their schematics; the drawn cells take
       the layout fault
     - fault bias_startup_leg (olf_bias, signoff/olelinefront.toml, row bias_live); fault
       flt_cc_row (olf_ota_flt, signoff/olelinefront.toml, row model_pm_bq); fault quad_swap
       (layout/olf_ota_lna.tcl, signoff/olf_lna.toml, row pair_centroid)
     - closed: bias_startup_leg caught by bias_live (2.5e-08 uA at slow_cold), quad_swap by
       pair_centroid (8.385 um, DRC and LVS still clean), and flt_cc_row (olf_ota_flt's Cc at 2 of
       its 6 units) by model_pm_bq, the biquad's margin on the model fed the faulty OTA: 22.4 to
       32.4 degrees at the five corners against 55 (the CI run)
   * - G3
     - LVS can't see the quad's matching or R2's tap order
     - medium
     - R2's taps are ports of olf_lna_fb; meas/matching.tcl reads the drawn cells' flat
       extraction, held to the netlist signoff simulates (known-answer tests in
       tests/meas/matching.test)
     - signoff/olf_lna.toml: bench matching, rows pair_centroid, fb_row_one, fb_row_dummies,
       fb_row_interdigitated; LVS of olf_lna_fb with its 15 ports
     - closed: pair_centroid 0 um over 200 fingers a side, the row D p n p n ... D in one row with both end dummies, the sides one pitch (7 um) apart (the CI run)
   * - G4
     - The extracted LNA can lose its resistors' noise (the kit's fixed-width model is noiseless)
     - high
     - Every drawn resistor unit off the kit's fixed widths (olf_lna_fb W 5.7, olf_ota_lna W 5,
       1.5 and 0.75); the noise post step fails when fewer than the 18 units of R1 and R2 make
       noise (-noisy, known-answer cases in tests/meas/noiseshare.test)
     - noise bench on the extracted core, its figure noisy_units
     - closed: 18 noisy units of R1 and R2 at every corner and temperature of the CI run; the extraction names only the generic sky130_fd_pr__res_high_po
   * - R1
     - The biquad's corner left the window at the crossings
     - high
     - Units of short segments (58 % head, whose model carries no temperature coefficient),
       re-centred (design notes, sections 7 and 8)
     - the crossings; row bq_corner_crossings at every corner, both temperatures and supplies;
       corners slow_lowrc and fast_highrc
     - closed: the crossings 1.104 to 1.893 MHz (1.080 to 1.940 before); the CI run's bq_corner_crossings 1.104 to 1.894 MHz over five corners, two temperatures and two supplies
   * - R2
     - The gain sat within 0.1 dB of its maximum at the hot crossings with passives high
     - medium
     - The equalizer's lift at 100 kHz lowered to 0.30 dB at tt (design notes, section 9)
     - the crossings; row gain at every corner on the extracted core
     - closed: the crossings 11.68 to 12.31 dB (11.72 to 12.41 before); the CI run's gain 11.69 to 12.30 dB over five corners on the extracted core
   * - R3
     - The bias cell ran only with a simulator flag (pfet W 0.42 L 20 outside the model's
       checked range at ss)
     - medium
     - The pull-up made of five pfets W 0.42 L 7.5 (design notes, section 4)
     - tests/decks/olf_bias_ss.sp, a plain deck at ss run by `make test-decks` in CI
     - closed: 8.33 uA from each output in the plain deck at ss, 1.71 V, -40 C (`make test-decks` in the CI run); the old cell fails it with ngspice's Fatal line
   * - R4
     - The bias's start-up row ran a 2.1 ms transient
     - low
     - startup (the bias, a 60 us window, three currents saved) split from chain_start
     - startup bench; the fault bias_startup_leg reruns only it
     - closed: the fault bias_startup_leg reruns only the startup bench (20 s for its five corners
       in the CI run of bc21477); the later fault flt_cc_row reruns only the bench model, with the
       long HD3 staircase kept apart in the bench model_hd3: both faults took 297 s in the CI run
       (925 s in that of 901e998, when the staircase was part of the bench model)
   * - R5
     - The filters' MIM arrays made with m= share one mismatch draw
     - low
     - Kept, with its effect stated: the kit scales the draw by 1/sqrt(w l mult), so one draw of
       an instance with mult = N has the spread of N units' sum, and only the sum reaches the
       circuit (design notes, section 14)
     - the reasoning in the design notes; no figure moves
     - closed by the stated choice
   * - R6
     - A failed operating point would pass the offset row
     - medium
     - The offset bench prints op_cm_err_mv, the worst OTA CM error at its operating point
     - row offset_live, every one of 40 samples
     - closed: 24.6 mV worst of 40 samples on the extracted core (the CI run) (it first missed at 33.8 mV and led to halving the LNA OTA's CM degeneration,
       design notes, section 11)
   * - H1
     - The LNA is unstable with the line open (2 pF a pin): 45.1 to 52.6 deg at the sf, ss, fs and ff
       crossings
     - high
     - Cf doubled (10 MIM units a side, 8.1 pF): the feedback factor's doublet moves under the
       crossover; the input pair kept (halving it broke the model's two-pole fit); no pin capacitor
       (design notes, section 20)
     - bench loop_lna_open, rows pm_lna_dm_open (at least 55) and pm_lna_cm_open (at least 50) at
       -40 and 85 C at every corner; loop_lna_open at the 32 crossings (`make crossings`)
     - closed: pm_lna_dm_open 62.6 to 69.4 deg and pm_lna_cm_open 54.6 to 66.8 deg at the five corners (the CI run); at the 32 crossings 63.9 deg (ss, passives low, 1.71 V, -40 C) and 55.3 deg at worst (`make crossings` at 0d2410d)
   * - H2
     - The line's common mode eats the HD3 budget: -54.8 dBc at sf, passives high, 1.71 V, -40 C
     - high
     - M8/M9 at L 0.18 (from 0.25): the second stage's Vsg 0.1 V lower, the input pair 0.33 V of
       vds (design notes, section 20); the pins' CM range in the datasheet
     - bench cm_tone, row cm_tone (at most -55 dBc) at every corner; cm_tone at the crossings
     - closed: cm_tone -71.7 to -64.4 dBc at the five corners (the CI run); at the 32 crossings -61.6 dBc at worst (sf, passives high, 1.71 V, -40 C; `make crossings` at 0d2410d); the pins' CM range 0.306 V pk on each EMF at the worst crossing (design notes, section 20)
   * - H3
     - The biquad's corner has no room for mismatch at the crossing ends (one of 40 samples under
       1.1 MHz at fast_highrc)
     - medium
     - The corner trim of a later stage; the drawn filter OTA's parasitics to be taken into the
       capacitors' values when it is drawn
     - not built here: the rows bq_corner and bq_corner_mm hold the specification's corners and tt's
       samples (1.1042 MHz at fast_highrc, 1.4222 to 1.4299 MHz over 40 samples at tt in the CI run);
       with the filter OTA drawn, C1 and C2 re-centred on its extraction: 1.1037 to 1.8932 MHz, and
       1.4198 to 1.4333 MHz over the 40 samples, in the drawn run (design notes, section 23)
     - open (a later stage)
   * - H4
     - The LNA OTA's supply rings open in metal; M8/M9 on single vias over their current
     - high
     - Continuous rings, a vss frame and rails in metal; every strap and via group sized from the
       kit's figures at 90 C, with a current table (design notes, section 21)
     - bench supplies, rows supply_ota_vdd, supply_ota_vss, supply_fb_vss (at most 1 piece, tap
       diffusion not counted; today's first drawing gives 4 and 13 in its known-answer tests); DRC and
       LVS in olf_lna.toml
     - closed: 1 piece for vdd and vss in the OTA and for vss in the network; the straps' worst ratio 0.57 of their capacity (design notes, section 21); DRC zero, LVS match (the CI run)
   * - H5
     - The feedback network's 0.5 um tracks add 26 ohm to R1 and unbalance the sides
     - high
     - 2 um tracks, side n side p turned (point-symmetric); olf_lna_fb extracted with parasitics = "rc"
     - row cmrr_drawn (the cmrr bench with no mismatch, at least 80 dB) at every corner; gain on the
       rc extraction
     - closed: 130.9 to 137.3 dB at the five corners (the CI run; the first drawing's network with rc: 57.7 dB); gain 11.678 to 12.273 dB
   * - H6
     - No end dummies on the CMFB sense row and the device rows; M3/M4 46 um apart; pins as labels
       inside the cell
     - low
     - Dummies at every row end and the sense row's; M3/M4 one interleaved diffusion (0.056 um
       between their centroids); pins as shapes on the cell's edges
     - DRC and LVS (LVS drops the dummies); the G3 rows; quad_swap caught
     - closed: DRC zero, LVS match, the G3 rows met and quad_swap caught at 8.385 um (the CI run)
   * - H7
     - The model's large-signal equations bypass the class-A limit (model_hd3 2.6 to 7.6 dB
       optimistic)
     - medium
     - The CM correction through stage 2's drive and one pole, fitted to the OTA's measured CM loop
       gain; each output device's knee and output conductance from its own drain sweep; the source
       device's share of r2 following its current (design notes, section 22)
     - bench model_hd3, row model_hd3; the other model rows and flt_cc_row unchanged
     - open: 0.008 / 1.74 / 9.30 / 2.86 / 4.92 dB at tt / slow_cold / fast_hot / slow_lowrc / fast_highrc against 3 (the CI run): met at three corners, listed in signoff/pending after thirteen recorded attempts; the other model rows met and flt_cc_row caught (22.3 to 32.2 deg)
   * - H8
     - CI does not fit a 2-core machine (36.7 min on 8 cores, 202 CPU-minutes)
     - high
     - Newton started near the live operating point in every chain and loop deck (the extracted
       core's .op took 25 to 170 s of gmin and source stepping); coarser transient steps, each
       checked against its old figure; the model benches' own cuts (design notes, section 18)
     - the CI run's wall and CPU time (README)
     - closed: 6 min 55 s on 8 cores and 38.1 CPU-minutes (the CI run; 36.7 min and 202 CPU-minutes before)
   * - H9
     - The plan's tool notes gave res_high_po's head a temperature coefficient
     - low
     - The plan's notes are corrected (its tool notes now say the head has none in the models that
       signoff runs)
     - the pending row plan_head_tc goes
     - closed
   * - J1
     - An NMOS tap switch at VOCM is off at slow_cold (15.3 kohm)
     - high
     - For the gain step: an isolated p-well switch or steered input pairs
     - not built: the gain step is a later stage (signoff/pending: gain_step)
     - open (not built)
   * - J2
     - The 0 dB setting misses 55 deg with today's compensation
     - high
     - Compensation per setting, shown at every setting with the line and open
     - not built: the gain step is a later stage; loop_lna_b3 holds beta 1/3 today (75.1 deg worst with Cf doubled, the CI run)
     - open (not built)
   * - J3
     - The gain string's arithmetic was wrong
     - medium
     - Taps at 1, 1.725 and 2.621 units for 12, 6 and 0 dB; a change walks one step a clock
     - not built: the gain step is a later stage
     - open (not built)
   * - J4
     - Drawing the bias breaks its benches (they read devices by name), and its locked row alone
       can't fail
     - medium
     - Bias outputs through 0 V sources at the SPICE level; olf_bias.toml carries bias_live and the
       bias's fault
     - the benches startup and chain_start read the bias's currents in 0 V sources at olf_top's
       level (Vib_lna, Vib_eq, Vib_bq); olf_bias.toml holds the locked startup row, bias_live (7.02
       uA worst, slow_cold) and the fault bias_startup_leg, caught, in the drawn run; the bench
       headroom still reads devices by name and so runs only in `make crossings`, on schematics
     - closed
   * - J5
     - The gain-step transient does not fit CI
     - medium
     - A window of a clock burst and the loop's settling only; a CPU budget per bench
     - not built: the control register and the gain_step bench are a later stage (signoff/pending:
       ctl_* rows, olf_ctl)
     - open (not built)
   * - K1
     - Ordinary board capacitors break the line-CM row: the coupling pair 10 % apart gives -53.8 dBc
       in cm_tone at tt
     - medium
     - The datasheet asks for the pair matched within 5 % (C0G or film) and gives what 10 % costs;
       cm_tone runs a second case with the pair 5 % apart
     - row cm_tone_5pct (bench cm_tone_5pct, 100 and 95 nF) at every corner: -58.999 dBc worst
       (slow_lowrc) in the drawn run; the 10 % pair reads -53.81 dBc at tt (`signoff sim
       signoff/olelinefront.toml cm_tone --corner tt --at line_cn=90n`, design notes, section 24)
     - closed
   * - K2
     - Noise above 15 nV/rtHz under 50 kHz (flicker of the filter OTAs' pairs)
     - low
     - Not a fault: outside the downstream band (138 kHz to 1.104 MHz); the datasheet gives the band's
       worst and the curve down to 10 kHz; the flicker is the lever of the noise goal (stage 7c)
     - the noise bench prints vn_138k_nv: 12.995 nV/rtHz worst (fast_highrc, 85 C) in the drawn run;
       the datasheet's noise curve from `make datasheet`
     - closed (datasheet)
   * - K3
     - The output common mode follows the supply at 1 MHz
     - low
     - No requirement is broken; the datasheet gives both rejections
     - bench curve_psr in `make datasheet` (outside CI, tt, no mismatch and 3 fixed-seed samples);
       no row
     - closed (datasheet)
   * - K4
     - The drawn network's taps are not the plan's (5.68 and -0.39 dB with ideal switches)
     - medium
     - The gain step's string is new: taps from the equation, drawn, checked by rows at each setting
     - not built: the gain step is a later stage (signoff/pending: gain_step)
     - open (not built)
   * - K5
     - The chain's configuration can't reach SIGNOFF PASS while model_hd3 is missed
     - medium
     - model_hd3 stays pending until the specification is built, then a model whose output devices
       follow their measured current surface, or the kit's own output devices (stage 7)
     - model_hd3 0.127 to 8.85 dB against 3 in the drawn run (fast_hot 8.85, fast_highrc 4.72);
       the three drawn blocks' configurations reach SIGNOFF PASS
     - open (pending)
