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

**Attempts** (each one recorded):
1. The check's latches taken with 0.5 ns steps (the cal bench's fine window had missed them):
   no change, the flag stays (doc/notes/latch-step-windows.md).
2. Check B's latch one cycle later (cycle 59 in place of 58, so that OUT(c + 2) has three cycles to
   settle as check A's code has four; cal_done then 61 edges after the release, within the 64-cycle
   row), tried in a copy of the tree: rtl/arclume_ctrl.sv's latch cycle and check-B decision and the
   fixture's last latch window moved to 59, nothing else. `signoff sim signoff/arclume.toml cal
   --corner tt --samples 8` (2026-12-23, 20:52 UTC, seeds 1-8 and the nominal): seed 8's x4 flag is
   gone (0 flags in x2 and x4 over the eight seeds), its x4 residual 3.394 mV as before, x2 residual
   worst 2.215 mV, cal_cycles and cal4_cycles 61. Not landed: it moves cal_done, which the
   controller's own benches, the datasheet and the camera's timing hold at 60 edges.
3. **Fix, landed.** Check A's latch one cycle earlier (cycle 54 in place of 55, its decision at the
   end of 54) and the code c + 2 applied at 55 (was 56); every edge from 58 on unchanged. Check A then
   reads OUT(c - 1) three cycles after S2 closes (51), and check B reads OUT(c + 2) three cycles after
   its code changes, where it had two; cal_done stays 60 edges after the release (59 on demand). The
   files: rtl/arclume_ctrl.sv, the fixture's latch_steps window (55 to 54), the logic bench's expected
   controls (benches/logic/logic_bench.sv). `signoff sim signoff/arclume.toml cal --corner tt
   --samples 20 -j 8` (2026-12-23, 22:00 UTC, on the tree of commit c50f7a4 with these three files
   changed, level shifter extracted): 0 flags in x2 and in x4 over the 20 seeds and the nominal;
   residual worst 2.2155 mV in x2 and 3.394 mV in x4 (seed 8, as before: the code is unchanged);
   cal_cycles and cal4_cycles 60. The whole sign-off's figures are in the README (its run named
   there).

**Margin left** (seed 8, x4, read from the waveform of the run of attempt 3, OUT - VREF 2 ns before
each latch's clock edge). Check A reads OUT(c - 1) at +6.8 mV (was +6.6 mV at cycle 55): several
steps of margin. Check B reads OUT(c + 2) at +0.56 mV, now settled (flat over the 30 ns before the
edge; with two cycles it was still falling through +0.6 mV at 0.6-0.7 mV per 100 ns), and the
comparator calls it below VREF: this seed's comparator threshold lies above it (the search called
+0.85 mV below as well). So check B passes for seed 8 by a fraction of a millivolt. The flag is gone
because OUT has settled, not because the check transfer's reading moved: it still sits about 1.7 mV
above the search's for this seed, a term not traced (Cause, above). The row is met with that thin
margin; the x4 residual's worst, 3.39 mV of 4, is the search's own and is unchanged by the check.
