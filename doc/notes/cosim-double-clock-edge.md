# d_cosim: the logic counted one clock edge twice

**What failed.** `cosim` at ff under signoff ended calibration one cycle early (cal_cycles 41.5, the
last latch at cycle 40 instead of 41); the same deck run by hand, without signoff's start-up file,
gave 42.5. A copy of the controller that printed each clock edge showed two rising edges 96-108 ps
apart (6950064 and 6950160 ps), so the cycle counter stepped twice.

**Cause.** d_cosim ("no support for abandoning the current timestep", in its own source) passes an
input event to Icarus once a step converges. When ngspice then rejects that step and solves it
again, the adc_bridge's threshold crossing of the clock lands at a slightly different time and
reaches Icarus again, after the value rolled back. Whether a step is rejected there depends on the
simulator's settings (`ngbehavior=hsa` in signoff's start-up file) and the corner, so the fault is
rare and silent. Raising d_cosim's output delay (5 ns) did not help.

**Fix.** The .vvp that d_cosim runs is the controller behind a clock guard
(tests/logic/arclume_ctrl_cosim.sv, simulation only): a clock change within 10 ns of the last one is
a replay and is dropped; benches that hold spice/ctrl_io.spice keep their steps at 5 ns or less.
The product RTL is unchanged.

**Run** (a development configuration, build/dev/decision.toml, not kept: the same cells and the bench of signoff/parts/decision.toml). `signoff sim CONFIG cosim --corner ff`: cal_cycles 42.5, final code 34
(and tt, ss, ss at 3.6 V the same).
