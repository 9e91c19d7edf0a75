# Calibration of a front end still moving: the check transfer

**What failed.** Released before the channel's 10 us (datasheet), rst_n let calibration sample a
pixel still climbing to its reset level. In the first cut, at ss, -40 C in the `frame` bench with
rst_n released 4.5 us after the supplies were good, the search ended in range with cal_sat low, and
every later dark frame read 23.5 mV below VREF (6 us: 21 mV; 5.5 us: saturated, flagged). A wrong code
went unflagged.

**Cause.** The search makes one transfer: the clamp opens at cycle 18, S3 at 19. A column still moving
by dV/dt in that cycle adds gain x alpha x dV/dt x 100 ns to the pre-trim offset, and the search
trims it away as if it were the channel's own. Nothing in one transfer tells a moving front end from
an offset.

**Fix** (rtl/arclume_ctrl.sv). After the search, a check transfer with four times the search's
clamp-to-S3 interval (cycles 42-58): reset state for 3 cycles, clamp open at 45, S3 open at 49, S1 at
50, S2 closed at 51 with code c-1, latch at 55 (OUT(c-1) must be above VREF), code c+2 at 56, latch
at 58 (OUT(c+2) must be below VREF), both with the half unit dropped as in the search. A settled front
end gives the check the same offset as the search, so each test has one step (2 mV) of margin beyond
the search's own half step: the read noise frozen into each transfer (~0.3 mV rms, R8) leaves about
5 sigma, and a settled channel is never flagged. A front end moving at d per cycle shows the check
3d more than the search saw; cal_err rises when that exceeds the margin, which every d above
1.33 mV a cycle does, and no unflagged case ends more than 2.4 mV from its settled offset (1 mV of
rounding, 1.33 mV of drift). cal_done now rises 60 clock edges after the release (<= 64).
cal_err is a new output beside cal_sat: the camera releases rst_n later and calibrates again.

**Runs.** Icarus (tests/logic/tb_arclume_ctrl.sv, `make test-logic` and tests/test_logic.py): the
behavioural comparator freezes pre + drift x (clamp-to-S3 interval) as S3 opens; 14 drift rates from
+-0.3 to +-23.5 mV a cycle over 26 pre-trim offsets each: every case flagged or within 2.4 mV,
every case from 1.4 mV a cycle on flagged; no cal_err on the known answers, the sweep and both ends.
On transistors, the project's row early_reset_right_or_flagged (`early` bench: rst_n released 2,
4.5, 6 and 8 us after the supplies, at tt, ss and ff, with the detector lit) and the row
calibration_unflagged (`frame`: no flag at the datasheet's timing) hold it; their figures are in the
README's table. Development runs at ss on the schematic (`signoff sim signoff/arclume.toml early
--corner ss --at trel=...`): 2 us cal_sat and cal_err (pre-trim -80 mV); 4.5 us and 6 us cal_err (the
search's own code happened to be within 0.6 mV); 8 us cal_sat and cal_err (pre-trim +86 mV: with the
pixel's CL at 3 pF the climb comes later than in the first cut).
