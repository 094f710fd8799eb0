OleLineFront: second review of the plan
=======================================

Cases found by reading the plan and the specification (nothing was simulated in that review),
each checked here with the shortest run that shows it. A case that held for the plan is entered
below with what was run, what it showed, and what now guards it.

Case 1: the chain start-up check passed with the LNA stuck off
---------------------------------------------------------------

The plan's start-up check (design review F1) timed only the chain's output common mode, and the
bias row times only the bias currents. An OTA whose first stage is held high from zero (say a fixed
part of the first-stage load larger than the start sink) keeps its pair off and its outputs low,
while the stages after it still bias themselves: the output common mode reaches VOCM within
microseconds, and the benches that start from a DC solution may find the live state anyway.

Shown by a scratch run on 2026-12-25 (not part of CI): the startup bench at tt with a copy of
olf_ota_lna given a fixed 20 uA PMOS load on each first-stage output (four times its 5 uA start
sink). The output-CM-only timing gave 0.75 us, a pass; the chain's gain was -38.6 dB. The case
held for the plan.

Fixed in the startup bench and three rows of the project's configuration:

- chain_start (t_chain_us, at most 2000 us, every corner): the time from the supply's 90 % until
  every OTA's input CM, output CM and differential output, and every bias output current, stay
  within 20 mV, 10 mV and 5 % of the chain's operating point, in the window before the test tone.
- chain_start_live (op_cm_err_mv, at most 30 mV): that operating point is the live one, every
  OTA's input and output CM within 30 mV of VOCM. In the scratch run above the .op itself found
  the stuck state (896 mV off), so t_chain_us alone, timed against that state, read 0.75 us: the
  live check is what fails it. A transient that sticks while the .op is live fails t_chain_us
  ("never settles"), and the bench then gives no figure, which fails too.
- chain_start_gain (tone_gain_db, 11.5 to 12.5 dB): a 100 kHz tone at 2.05 ms in the same run
  (-38.6 dB in the scratch run).

On the design as built, from `signoff sim signoff/olelinefront.toml startup --corner C`
(2026-12-25): t_chain_us 1329 / 1495 / 1158 us, op_cm_err_mv 9.2 / 11.8 / 15.7 mV and
tone_gain_db 12.05 / 12.31 / 11.80 dB at tt / slow_cold / fast_hot; t_start_us is 0 at all three
(the bias is within 5 % before the supply reaches 90 %). The healthy LNA's charging of the
coupling capacitors is now inside t_chain_us: the LNA's input CM is the last to settle.
