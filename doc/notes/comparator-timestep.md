# Comparator: ngspice's timestep decided near the threshold

**What failed.** With the fixed latch, the comparator bench at ss with AVDD 3.6 V (the cold,
high-supply crossing) still showed decisions that toggled against a 2-5 mV latch input, and a
hysteresis of -2.8 mV; the transient took up to 1 ns steps (`tran 1n 41u`).

**Cause.** The bench, not the circuit: regeneration from a few mV takes a few ns, and steps of up to
1 ns leave an integration error of the size of that imbalance. The same edge simulated with 0.1 ns
steps decided right (checked latch by latch).

**Fix.** Every deck with the comparator takes at most 0.5 ns steps (`tran 0.5n T 0 0.5n`); with it
the ss 3.6 V crossing gives offset -0.007 mV and hysteresis 0.06 mV. Decks of the whole channel that
latch the comparator (cal, frame) need the same bound during the search.

**Run** (a development configuration, build/dev/decision.toml, not kept: the same cells and the bench of signoff/parts/decision.toml). `signoff sim CONFIG comparator --corner ss --at vdd=3.6` (schematic).
