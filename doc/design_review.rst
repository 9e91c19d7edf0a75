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
