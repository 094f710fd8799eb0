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

## 4. Start-up leg and ngspice's model checks

- The bias's start-up devices Mpu1 and Mpu2 (pfet W = 0.42 um, L = 20 um) fail ngspice's BSIM
  parameter check at the ss corner (Pclm negative, "Fatal error") in a deck run without
  `set ng_nomodcheck`; signoff's start-up file sets it, so the benches run. A scratch deck that
  leaves it out stops at the operating point. Not changed in this issue: a user of the cell in
  another set-up needs the same setting, or a shorter L, which would raise the leg's idle current.

## 5. Still open

- Power 7.2 mW at tt (tran): under the 8 mW limit but over the plan's 6.5 mW target and its 7 mW
  threshold for class-AB output stages. The filter OTAs draw 1.17 mA each and the LNA 1.63 mA. Not
  changed in this issue.
- CMRR (stretch row): 54.6 dB worst of 40 samples at tt, under 60 dB; see signoff/pending.
