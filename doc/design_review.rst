Design review of the plan
=========================

The plan (blocks, levels, budgets, sequences) was reviewed before design work by working concrete
cases through it at the worst corner, by hand from the kit's model cards; nothing was simulated in
the review. Each finding below changed the plan. The last column names what now shows the case
handled; where that is a bench row, its figures stand in signoff/pending or the README's table.

First review (R1-R10)
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The half trim unit switched *to* VSTEP during compares lowered OUT by half a step, so the
       search ended on the largest code with OUT - 1 mV > VREF: residual in (+1, +3] mV, and +4.9 mV
       pre-trim ended on code 33 instead of 34. The budget summed to 5.4 mV > 4.
     - serious
     - The half unit rests at VSTEP and drops to AVSS only during the compares (OUT rises half a
       step), with the keep rule "OUT(trial) > VREF" stated beside it: the search ends on the nearer
       code, within +-1 mV.
     - Icarus search test (tests/logic, run by tests/test_logic.py): +4.9 -> 34, -4.9 -> 30,
       +10.9 -> 37, +11.1 -> 38, -10.9 -> 27, a 0.1 mV sweep across one step, both saturated ends.
       ``cal`` row residual_offset.
   * - R2
     - The range stimulus topped at 50 fC: at ss (MIM high, Cint ~69 fF) OUT reached only
       1.18-1.30 V above dark, so linear_range >= 1.4 V failed by construction.
     - serious
     - Twelve charge levels up to 75 fC, denser near the top; the level table carries the ss swing.
     - ``range`` (linear_range, range_inl) at every corner.
   * - R3
     - At ss, -40 C the CTIA output climbs ~2 us to its reset level after power-up; 200 ns of reset
       state after rst_n left the pre-trim offset near +140 mV, beyond the trim range.
     - serious
     - The logic holds the reset state whenever rst_n is low; calibration waits 18 cycles more before
       the clamp opens. The plan's 3 us of rst_n low proved short in simulation once the bias bank's
       noise filters and a lit detector were in (doc/notes/power-up-reset-length.md): the channel asks
       rst_n low >= 10 us after the supplies are good (the pixel needs 8 us at ss, -40 C).
     - ``cal`` and ``frame`` start from an AVDD ramp with that timing (cal_cycles, function_corners).
   * - R4
     - An nfet comparator preamp had no headroom at VREF = 0.9 V at ss, -40 C (Vt ~0.91 V); the OTA
       tail sat at ~0.17 V.
     - serious
     - pfet-input preamp (own n-well, W*L >= 950 um^2) into a pfet-input StrongARM; OTA with a wide
       tail and VBIAS chosen between the ff-hot swing and the ss-cold tail headroom.
     - ``cal`` at every corner (cal_cycles), ``comparator`` bench.
   * - R5
     - The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise: ``.noise`` with closed
       switches reads low or nan, a false pass or a void row.
     - serious
     - Closed switches' sampled noise is kT/C of the capacitance they leave (an estimate, said so);
       ``.noise`` runs only with switches open, for the amplifiers; sparse solver.
     - ``noise`` (read_noise); the noise measurement's known answer kT/C of 9 pF = 21.4 uV at 27 C
       (tests/test_noise.py).
   * - R6
     - Frames released the pixel reset 0.3 us before the clamp opened, with the release step still
       moving; calibration never released reset, so ~1 mV of every dark frame was never trimmed.
     - minor
     - Frames hold the clamp 1 us after the pixel reset opens (the step has settled, tau ~117 ns).
       Calibration now keeps the pixel in reset until S3 has opened (S1 below), which leaves only
       what is still moving 1 us after release untrimmed.
     - ``frame`` prints the dark offset after calibration (dark_offset_mv, a row of the project's).
   * - R7
     - CTIA 1/f after CDS at M1 = 10 um^2 (~185 uV) and the charge amplifier's frozen OTA noise were
       understated: total ~525 uV.
     - minor
     - M1 >= 35 um^2, CL >= 1.5 pF: total ~460 uV.
     - ``noise`` (read_noise).
   * - R8
     - The single calibration transfer freezes ~0.3 mV rms of read noise into the code; a noiseless
       transient cannot show it.
     - minor
     - A budget line; the model carries it into the residual statistics; the datasheet states it.
     - Not built yet: the model (signoff/pending).
   * - R9
     - A 2.5 fF half unit needs a 0.97 um MIM side, under the kit's 1 um minimum.
     - minor
     - Draw it at >= 1 um square (~2.65 fF, ~0.53 Cu) and book the ratio.
     - trim_dac schematic (its half unit); DRC of the drawn trim array: not drawn yet (signoff/pending).
   * - R10
     - The pre-trim budget counted the OTA offset four times.
     - minor
     - S3 stores the OTA offset in reset: once. Injection of S3 dominates.
     - ``cal`` row pretrim_offset (reported).

Second review (S1-S2)
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A lit scene at power-up: with the pixel reset released before the clamp opened, the CTIA
       integrated 4 nA for the 100 ns between the clamp opening and S3 opening (0.4 fC, ~11 mV at
       OUT), which the search trimmed away as offset; every later frame sat that much low.
     - serious
     - The logic keeps the pixel in reset through the whole calibration; CDS still removes the
       pixel's level.
     - ``frame`` calibrates with the photodiode at 4 nA and gates the later dark frame's offset
       (dark_offset_mv <= 4 mV, a row of the project's); Icarus test checks rst_pix through calibration.
   * - S2
     - No idle state: between frames the pixel integrated unreset; at 4 nA the CTIA reached AVDD
       within ~30 us, and the column could not slew back from ~2.85 V before the clamp opened
       (~0.2 V low at ff).
     - serious
     - Idle state after each frame's transfer: pixel reset and clamp closed, S2 holding OUT, until
       the next start.
     - ``frame`` reads one more 4 nA frame after 100 us of idle at 4 nA (idle_frame_error_mv, a row
       of the project's); Icarus test checks the idle state.

Review of the first cut (F1-F5)
-------------------------------

The first cut (schematic, whole sign-off run of 2026-12-22) was reviewed as built: its commands on a
fresh machine, its margins, its power-up, its open list and its configuration files.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ``make channel``, the main job, failed on a fresh machine at its last step: ``arclume.plot``
       imports matplotlib, which requirements.txt did not list and nothing installed.
     - serious
     - matplotlib is in requirements.txt; ``make setup`` installs the requirements, and
       ``make channel`` and ``make test`` run it first.
     - tests/test_plot.py: the frame plot drawn from a small known waveform (a PNG of the expected
       size), a missing signal and a missing file fail; matplotlib is a listed requirement.
       ``.ci/run`` on a clean clone with an empty HOME.
   * - F2
     - Read noise 559 uV against 600 uV: a 7 % margin on an estimate whose terms are judgement calls.
     - serious
     - The pixel's CL 1.5 -> 3 pF (CTIA term), a 1.47 pF band limit on OUT inside charge_amp (OTA
       term), the pixel load at 2 uA with the VBP diode at 10 uA (doc/notes/read-noise-margin.md,
       dark-offset-reset-release.md); the OTA tail at 71 uA keeps settling at ss, 85 C
       (settling-at-ss-hot.md). Target at most 510 uV at tt, 85 C; no row eased.
     - ``noise`` (read_noise) in the whole sign-off run; the budget in doc/datasheet.md.
   * - F3
     - Calibration started while the pixel still climbed to its reset level (rst_n released before
       the datasheet's 10 us) trimmed the movement as offset: at ss, -40 C, 4.5 us, an unflagged code
       left every dark frame 23.5 mV low.
     - serious
     - A check transfer after the search, with four times its clamp-to-S3 interval, tests the code's
       neighbours c-1 and c+2 and raises a new output cal_err when they disagree
       (doc/notes/early-reset-check.md). cal_done at 60 cycles.
     - Icarus test (14 drift rates, 26 offsets each: flagged or within 2.4 mV; no false flag);
       ``early`` bench, row early_reset_right_or_flagged (rst_n at 2, 4.5, 6, 8 us, every corner);
       ``frame`` row calibration_unflagged (no flag at the datasheet's timing).
   * - F4
     - signoff/pending held two lines that were no open figure (the plan's calibration table, the
       plan's first-cut OTA gain) once the plan matched the channel.
     - minor
     - Both lines removed.
     - signoff/pending as CI prints it.
   * - F5
     - The included fragments sat beside the configurations in signoff/, so "every configuration in
       signoff/" was ambiguous.
     - minor
     - The fragments moved to signoff/parts/ (with the crossings and mismatch configurations, which
       CI does not run); ``make test`` runs ``signoff run`` on every configuration left in signoff/
       (arclume, charge_amp, cds_clamp, trim_dac; the locked limits file is included, not run).
     - The Makefile's CONFIGS; ``.ci/run``.

Review of the modes plan (M1-M5)
--------------------------------

The plan's Modes section (x4 gain, calibration on demand, exposure, comparator asleep) was read against
the channel as built, by hand; nothing was simulated in the review. Each finding changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - In x4 the dark level OUT = VBIAS + G (VCDS - VBIAS) falls to ~0.54 V: beyond the trim's reach
       and under the OTA's floor; every x4 search would end at code 0.
     - serious
     - A second clamp reference VCDS4 (1.193 V) in x4, through static mode gates on the clamp's far
       side (doc/notes/charge-amp-x4.md).
     - ``cal`` rows x4_pretrim_offset (reported) and x4_residual_offset (20 seeds); ``modes`` row
       x4_dark_after_cal_on_demand; ``cal`` row x4_calibration_flags_seeds (one seed of 20 raised a
       false cal_err in x4 until check A moved a cycle earlier: doc/notes/x4-check-false-flag.md).
   * - M2
     - Sleeping the comparator by its bias would starve the OTA, whose tail copies VBP_CMP.
     - serious
     - MTS in series at the preamplifier's tail units' sources only, gates left on VBP_CMP. Its sleep
       kicked OUT by 1-2 mV for microseconds (doc/notes/comparator-sleep-kick.md): the logic sleeps it
       5 cycles after cal_done.
     - ``sleep`` row sleep_step; ``supply`` row frame_supply_asleep; every calibration row with the
       comparator waking for it (``cal``, ``frame``, ``early``, ``modes``, ``cosim``).
   * - M3
     - A gain4 toggle kept the x2 code; a cal or start inside a frame or calibration was dropped with
       cal_done high.
     - serious
     - gain4 reaches the switches only through the register g4, loaded at every calibration's cycle 2;
       cal_done low while pin and register differ and from a cal request until its code is in; cal
       and start held until idle.
     - Logic bench (708 mode lanes: every request in every state), reset test, tests/logic; planted
       fault gain_register_loaded_in_frames; ``modes`` bench.
   * - M4
     - x4 (and x2 with a second C1 bank on SUM) could not settle at ss 85 C: beta 0.22 to 0.15.
     - serious
     - C1x shorted to SUM in x2 (x2 untouched); CL switched out in x4: 194 / 268 ns at ss -40 / 85 C.
     - ``settle`` rows settling, settling_ss_hot, x4_settling (ss at -40 C and 85 C).
   * - M5
     - A 1 ms exposure on the whole channel takes ~45 minutes: past a bench's time.
     - serious
     - CI's exposure rows at tint <= 100; the 1 ms dark figure from a leakage rate on a short bench
       without the clock; the whole 1 ms frame a make target with its record.
     - ``dark_leak`` row dark_signal_1ms; ``frame`` row exposure_proportion (open, signoff/pending);
       ``make long-frame`` (doc/long-frame.md).

Review of the drawn core and the model (G1-G8)
----------------------------------------------

The channel with its core drawn was tried as a new user would (the datasheet's settings, then the
edges of them); each finding below is a case met that way.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The model's offset before trim sat 4-5.5 mV below the channel's and its codes 1-3 low (ff, 3.0 V,
       1.62 V: 23.4 against 28.1 mV, code 45 against 48).
     - serious
     - Block benches drive their switches through the kit buffer and the level shifter; the model's
       offset comes from the readout's own transfer (doc/notes/model-pretrim-term.md).
     - ``model`` rows model_pretrim, model_code and their x4 twins, every corner.
   * - G2
     - The residual row's 20 seeds printed no calibration flags: a false cal_err over mismatch was
       measured only on the model.
     - minor
     - The ``cal`` bench prints cal_err, cal_sat and cal_flagged for both its calibrations; the check
       transfer's check B has three cycles to settle, as check A (doc/notes/x4-check-false-flag.md).
     - ``cal`` rows calibration_flags_seeds and x4_calibration_flags_seeds (20 seeds, tt).
   * - G3
     - The five crossing corners were written out in four files.
     - minor
     - One fragment, signoff/parts/crossing_corners.toml, that every crossing configuration includes.
     - ``make crossings``.
   * - G4
     - The new rows threatened CI's 30 minutes.
     - serious
     - Modes as at-parameters of existing decks; the range in both gains on the channel without the
       logic (benches/range.sp, doc/notes/range-bench-time.md); the whole-channel decks on KLU; the comparator's 0.5 ns steps only
       around each latch (doc/notes/latch-step-windows.md); the
       wire-load fault judged on the x4 range and the logic faults on the controller's Icarus bench;
       pytest on four workers.
     - ``.ci/run`` on a clean clone; its time in the README. Open: on the slower machine of the last
       runs the whole of ``.ci/run`` takes longer than 30 minutes (signoff/pending).
   * - G5
     - A 400 nA glint read as a valid grey (1.21 V above dark at ss, as 54 fC does) and PD fell to
       -0.61 V.
     - serious
     - Pixel: M1 in weak inversion, a low-injection reset gate, anti-blooming on PD; the clamp hold
       7 cycles in place of 15 (doc/notes/overexposure-glint.md).
     - ``glint`` rows glint_not_darker, glint_pd_protected, glint_lag (every corner). Open: a glint
       against a saturated 4 nA frame at long exposures (signoff/pending).
   * - G6
     - First lit frame after calibration: 813 ns at ss; the sleeping comparator returned gate charge
       onto OUT.
     - serious
     - Comparator inputs switched off OUT while asleep; dummy switch on INN
       (doc/notes/first-frame-settling.md).
     - ``first_frame_settling`` (ss).
   * - G7
     - ss, 3.0 V, 85 C: the check transfer flagged right codes (x4 every run, x2 one seed).
     - serious
     - B re-clamped six cycles after S1's share; cal_done 63 edges after release
       (doc/notes/check-reclamp.md).
     - ``cal``: calibration_flags_ss_hot and two x4 rows.
   * - G8
     - The pins tables named no reference source; the figures assume one.
     - minor
     - Both tables name the benches' 100 ohm with 100 pF at the pin; a weaker source: the datasheet's
       Known limits.
     - No row; the ``cal`` bench on a copy.
