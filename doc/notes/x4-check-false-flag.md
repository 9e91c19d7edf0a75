# x4: the check transfer flags one seed of twenty after a calibration on demand

**What failed.** With the level shifter drawn and extracted (every bench takes it so since commit
1f65e10), the `cal` bench's seed 8 at tt raises cal_err on its calibration on demand in x4: the row
x4_calibration_flags_seeds reads 1 flag (at most 0) at tt sample 8, every other seed 0, and the
power-up calibration in x2 of all twenty seeds 0 (`.ci/run` on a clean clone of commit c2ed28b,
2026-12-23; again with the narrower fine-step windows of doc/notes/latch-step-windows.md,
`signoff sim signoff/arclume.toml cal --corner tt`, same day). The code it ends on is right: its
residual in x4 is 3.39 mV, inside the 4 mV row; the flag is false.

**What the waveform shows** (seed 8, OUT - VREF at the clock edges of the calibration on demand,
cycle 0 at 17.9 us): the search ends on code 39. The check transfer then reads OUT(c - 1) at
+6.6 mV and OUT(c + 2) falling through +0.6 mV at its latch (cycle 58, 23.7 us) and -0.1 mV 100 ns
later, where the search's transfer read code 40, one step below c, at about +0.85 mV as "below". So
the comparator took a level near +0.6 mV as "above" in the check, and one near +0.85 mV as "below"
in the search: the check transfer sits about a step (2 mV) higher than the search's for this seed, and
OUT is still falling by 0.6-0.7 mV per 100 ns at the check's second latch, two cycles after its code
changed. The same slow tail follows every code change of the search in x4.

**Cause, as far as traced.** The check's design (doc/notes/early-reset-check.md) leaves each of its
two tests one step of margin when the check transfer reads as the search's. Two terms eat it in x4:
the check transfer's longer clamp-to-S3 interval (4 cycles against 1) lets the column settle further
after the clamp's release, a term that mismatch sets per seed and that x4's gain doubles at OUT; and
OUT's slow recovery from the comparator's kickback (its input pair's gate charge on OUT, returned
through the charge amplifier's closed-loop output resistance, doc/notes/comparator-sleep-kick.md),
slower in x4, where the loop's feedback factor is lower. Which of the two, and how the drawn level
shifter's edges moved seed 8 over the edge, is not traced.

**Attempts** (each one recorded; the row stays in signoff/pending until it is met or three show it
out of reach):
1. The check's latches taken with 0.5 ns steps (the cal bench's fine window had missed them):
   no change, the flag stays (doc/notes/latch-step-windows.md).
2. Check B's latch one cycle later (cycle 59 in place of 58, so that OUT(c + 2) has three cycles to
   settle as check A's code has four; cal_done then 61 edges after the release, within the 64-cycle
   row), tried in a copy of the tree: rtl/arclume_ctrl.sv's latch cycle and check-B decision and the
   fixture's last latch window moved to 59, nothing else. `signoff sim signoff/arclume.toml cal
   --corner tt --samples 8` (2026-12-23, 20:52 UTC, seeds 1-8 and the nominal): seed 8's x4 flag is
   gone (0 flags in x2 and x4 over the eight seeds), its x4 residual 3.394 mV as before, x2 residual
   worst 2.215 mV, cal_cycles and cal4_cycles 61. Not landed: the controller's own benches
   (benches/logic/logic_bench.sv, reset_test.sv, tests/logic/tb_arclume_ctrl.sv) hold the 60-edge
   calibration in their tables and lane timings and must follow, then the twenty seeds and every row
   of the whole sign-off.

**Open.** The row x4_calibration_flags_seeds stands in signoff/pending with its figure (1 flag, seed 8
of 20, tt). Next: land attempt 2 with the controller's benches and run the twenty seeds; another way
not yet tried is the check's codes widened in x4 to the same input-referred window as x2's.
