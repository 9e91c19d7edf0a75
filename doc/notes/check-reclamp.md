# The check transfer flagged right codes at ss, 3.0 V, 85 C

**What failed.** The `cal` bench (readout with the logic, both calibrations: power-up in x2, then on
demand in x4) at ss devices, passives high, 3.0 V, 1.62 V and 85 C, 8 mismatch seeds and the nominal
(`signoff sim signoff/arclume.toml cal --corner ss --at temp=85 --samples 8`, commit 2994ca8 with
the rows calibration_flags_ss_hot, x4_calibration_flags_ss_hot and x4_calibration_flags_ss_hot_seeds
added, 2026-12-24): cal_err on the power-up calibration of seed 5, and on the x4 calibration of all
nine runs. The codes were right: the check never changes the search's code, and with the repaired
check the same searches end unflagged (below). The offset read after the x4 calibration, on the check
transfer's held level, was 3.30 to 5.66 mV.

**Cause.** At cycle 42 the check transfer returns to the reset state: S1 closes and shares C1's plate,
which S2 held at VBIAS (1.30 V) through the search, onto B at VCDS (1.088 V). The clamp and the
column then settle B back. Seed 5, B - VCDS at the ends of cycles 42, 43 and 44: +2.96, +1.10 and
+0.45 mV (x2), +4.17, +1.34 and +0.58 mV (x4, against VCDS4): after the first cycle 0.41 a cycle in x2
and 0.44 in x4, time constants of 113 and 121 ns. The clamp opened at 45, and the column, still recovering from the share through Cc,
carried B on to +1.11 mV (x2) and +1.26 mV (x4) by S3's opening, where the search had left B at
-0.11 and -0.04 mV. Through the channel's gain the check transfer read 3 to 4 mV above the search:
check B found OUT(c + 2) above VREF (seed 5 x2 +0.07 mV, x4 +1.48 mV) and raised cal_err. The same
term is there at tt, smaller (doc/notes/x4-check-false-flag.md: the check transfer about 1.7 mV above
the search for one seed); it grows with temperature and in x4.

**Fix** (rtl/arclume_ctrl.sv, RECLAMP_CYCLES). The check's reset state lasts six cycles (42-47): the
clamp opens at 48, S3 at 52, S1 at 53, S2 at 54, check A latches at 57, c + 2 at 58, check B at 61,
idle at 62. cal_done rises 63 edges after rst_n's release (62 after the edge that begins a
calibration on demand), within the 64-cycle row. Seed 5 again: B - VCDS +0.19, +0.08 and +0.03 mV
at the ends of cycles 45-47 and 0.00 mV as S3 opens (x4: +0.07 mV). With it: the fixture's fine time
steps at latches 57 and 61, the `cosim` deck's OUT and read times, the `early` deck's light off
after calibration (trel + 6.5 us), the model's early bench (DARK_AT_NS), the controller's Icarus
bench, the logic bench and the reset test.

Not tried: a smaller share needs a switch that precharges C1's plate to VCDS (a change to the drawn
charge amplifier); a faster clamp switch does not speed the column's recovery, which moves B after the
clamp opens.

**Runs after the fix** (tree of commit 2994ca8 with this change, 2026-12-24).
- `signoff sim` of the same nine runs: no flag in x2 or x4. Check A read +2.88 to +6.73 mV (x2),
  +3.43 to +6.22 mV (x4); check B -1.30 to -4.68 mV (x2), -1.75 to -4.21 mV (x4), OUT - VREF 2 ns
  before each latch's clock edge. Offset after calibration 0.06 to 1.75 mV (x2), 0.03 to 1.29 mV (x4).
- `signoff sim signoff/arclume.toml cal frame early supply modes first_frame cosim drift model -j 7`:
  every row met but exposure_proportion (pending, unchanged at 1.39 % ff). Residual, worst of 20 seeds
  at tt: 1.21 mV in x2, 1.46 mV in x4 (2.00 and 2.84 mV before: the offset is read on the check
  transfer's held level, which now sits with the search's); cal_cycles and cal_on_demand_cycles 63;
  the frames, the early row's classes and figures, first_frame (187.3 ns), modes and model figures as
  before.
- Logic bench: 0 failures; its exponential climbs, which the channel's pixel does not show, end
  unflagged and wrong in 44 of 188 cases against 30, since the check comes 0.3 us later
  (doc/notes/check-transfer-decaying-climb.md).
