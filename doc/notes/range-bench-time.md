# The range bench ran out of time

**What failed.** In `.ci/run` on a clean clone of commit ea135d8 (2026-12-23, started 22:13 UTC) the
`range` bench's three runs (the whole channel with its logic: power-up, calibration, then twelve
frames of tint 100, 166 us of simulated time) did not finish within their 30 minutes; their rows
(linear_range, range_inl) had no value and the sign-off failed. The same deck of the tree of commit
3f479e4, whose clean CI had passed, did not finish in 30 minutes either when run beside it
(`signoff sim signoff/arclume.toml range --corner tt`, 22.5 minutes of one core in 30 of the clock),
nor did the new tree's (22.9 minutes of one core): the change of that commit (the check transfer's
latch) has no part in it. The machine ran the project's tests about 1.6 times slower than on the
day's earlier clean runs (pytest 95 s against 59 s), and with every core busy and each whole-channel
run's co-simulated logic taking more than one core, the frame bench's runs timed out too.

**Cause.** A whole-channel bench with its logic pays for every cycle of the 10 MHz clock: the clock
enters the logic through a kit input cell on transistors, each edge is a breakpoint of the transient,
and the co-simulation holds the step at 5 ns at most (doc/notes/cosim-double-clock-edge.md). Counted
on a copy of the range deck at tt cut short (ngspice's rusage): the power-up and calibration,
0-18 us, take 13,049 time points; each 12.3 us frame about 7,650, 62 points a clock cycle, nearly all
of them at the clock's edges, whether or not anything in the channel moves. The range bench had
twelve such frames. A largest step of 10 ns in place of 5 ns saves only 21 % of the points.

**Fix.** The linear range does not need the logic: the frames' controls are what the logic sets,
in its order, and the range is read above the dark frame. The `range` bench now runs the readout
path without the logic (benches/range.sp, the deck that the x4 range already used): the channel top
as every whole-channel bench takes it, its controls from 1.8 V PULSE sources through kit buffers in
the controller's frame order (HOLD 7, tint cycles, then S3, S1, S2), the trim code held at 32. Its
modes are `at` parameters: the x2 rows at the deck's defaults (gain4 0, tint 100), the x4 rows at
gain4 1 and tint 50 (so the `range_x4` bench is gone). What the bench no longer shows, the logic's
own timing and a calibrated dark level, the frame, cal and modes benches show with the logic. The
dark level sits at the offset before trim, up to +30 mV above VREF: the span below OUT's top is
that much smaller than after a calibration, so the figure errs low.

The frame bench, the longest left (181.6 us with its logic; over 23 minutes of one core when it
timed out in that run), keeps its rows and its deck; its time-out went to 40 minutes, and then, after its runs took 39 to
40 minutes of the clock in `.ci/run` on a clean clone of commit 043e431 (76 min 29 s in all, exit 0),
to 60. It does not start
first: signoff starts the runs in the order of the locked rows that need them (tried: its bench and
rows in a fragment included before the locked file, `.ci/run` on a clean clone of commit 99316da; the
range and cal runs still started first), and the frame's first row is the locked file's ninth.

**What would cut it further, not done.** Every whole-channel bench with the logic pays the clock's
edges in the analog transient (above). A clock that reaches the co-simulated logic as a digital event
alone, with the measurements taking its edges from the logic rather than from v(clk), would cut the
time points of the frame, cal, early, modes, supply and drift benches by about the share measured
here. It touches the fixture, ctrl_io and every whole-channel measurement, and is left for later.
