# Comparator: the StrongARM decided on its own dynamics, not on the input

**What failed.** In the first `comparator` bench (tt, input ramped 0.1 mV per latch across VREF), the
decisions between -1.2 and +1.1 mV of input were erratic, and flipped against the sign of the preamp
output by up to 5 mV at the latch's input. The preamp itself was clean: sampled just before each
latch edge, its output followed the input linearly (gain 2.6 then, below the 4-5 planned).

**Cause.** Two things. (1) The latch tail switch (pfet W=8 L=0.5) turned on hard with the 1 ns edge of
LATCH_B: the inner nodes charged from the tail node's stored charge in about 2 ns, before the input
pair's current difference could build a differential, so the race was decided by charge sharing and
coupling. (2) The NOR SR latch hung straight on the decision nodes, whose loads then depended on the
held state (one NOR's output toggles, the other's does not).

**Fix.** Tail switch W=1 L=4: the pair now integrates its current difference for a few ns before
the cross-coupled pair regenerates (decision delay 22 ns at tt, 31 ns at ss). Equal inverters on
both decision nodes, then a NAND SR latch, so the StrongARM sees the same load whatever the held
state. Diode loads to W=8 L=20 (Vov about 0.5 V): preamp gain 4.9 at tt.

**Run** (a development configuration, build/dev/decision.toml, not kept: the same cells and the bench of signoff/parts/decision.toml). `signoff sim CONFIG comparator --corner tt` (schematic): offset -0.014 mV,
hysteresis 0.11 mV (the ramp step); 8 mismatch samples at tt: sigma 0.69 mV, worst 1.19 mV.
