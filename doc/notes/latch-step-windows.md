# Whole-channel benches: the comparator's fine-step window, and what it cost

**What failed.** Two things, found together while the whole sign-off took 40 min 42 s on 8 cores
(`.ci/run` on a clean clone of commit c2ed28b, 2026-12-23 18:43-19:24 UTC; the `make long-frame`
record ran beside it on one core), where the channel's CI must stay within 30 minutes:
- The `cal` bench's second window of 0.5 ns steps (Vfine2, for the calibration on demand in x4)
  started at 20.3 us and ran 2.5 us, to 22.8 us; that calibration's check transfer latches at its
  cycles 55 and 58, 23.4 and 23.7 us (its cycle 0 is the clock edge at 17.9 us: its half unit drops
  at cycle 24, 20.3 us, in the run's waveforms). The check's two decisions in x4 were taken with
  steps of up to 5 ns, which doc/notes/comparator-timestep.md shows can decide the latch instead of
  its input. The head comment had the check latches at 4.4-4.7 us after the start; they are at
  5.5-5.8 us.
- Each window was one PULSE of 0.25 ns edges over the whole search and check (3.4 us, 13,600
  breakpoints), to cover eight latches of about 30 ns each. The runs' own timings (file times in the
  run folders) show what that cost: a `cal` run (25.2 us, two calibrations) took 112-186 s, an `early`
  run (22-28 us, one) 118-166 s, and a whole-channel run without a calibration window costs about
  4.5 s per us simulated under a full machine; the windows were most of each `cal` and `early` run.

**Fix.** benches/common/fixture.spice defines `latch_steps`: one PULSE of 120 breakpoints (0.5 ns
steps over 60 ns) from 1 ns before the clock edge of each latch cycle (26, 29, 32, 35, 38, 41 and
55, 58) of a calibration whose cycle 0 is `e0`. The comparator evaluates from LATCH's rise, a few ns
after that edge, and decides within 33 ns at ss (the comparator bench's slowest latch-to-CMP delay),
so every decision keeps the 0.5 ns bound, and the 3.4 us between them go at the bench's usual 5 ns.
The fixture places one instance at the power-up calibration (its cycle 0 is the first clock edge after
rst_n rises); `cal` and `modes` place one at their calibration on demand (17.9 us and 30.4 us, each
read from the edge where that calibration's half unit drops, 2.4 us after its cycle 0).

**Runs.** `signoff sim signoff/arclume.toml cal --corner tt` (20 seeds and the nominal, 7 cores,
2026-12-23): 4 min 36 s wall, 87 s a run on average against 150 s before. Every code and flag as
before; the offsets within 5 uV (residual worst 2.21555 mV, seed 8, as before; x4 residual worst
3.39426 against 3.39425 mV; x4 pretrim 2-3 uV lower), and the x4 check's false flag of seed 8 stays (doc/notes/x4-check-false-flag.md): the coarse steps at
the check were not its cause.
