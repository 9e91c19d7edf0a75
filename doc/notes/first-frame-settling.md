# First lit frame after a calibration: OUT settles in 813 ns at ss

**What failed.** The whole channel with its logic (`first_frame` bench: power-up calibration with the
detector lit at 4 nA, then one frame lit at 6.15 nA, so that OUT steps 1.002 V when S2 closes;
charge_amp, cds_clamp, trim_dac and level_shifter extracted) settled OUT to 0.1 % of the step
813.1 ns after the logic's S2 edge at ss, -40 C, 3.0 V, against the specification's 400 ns; 400 ns
after that edge, where OUT is valid, it sat 3.77 mV short (`signoff sim signoff/arclume.toml
first_frame --corner ss`, commit 27fad7d). The `settle` bench passed at 224.5 ns: it runs the charge
amplifier alone, with 0.7 pF standing in for the comparator's input.

**Cause.** Outside a calibration the comparator sleeps: MTS cuts the preamplifier's tail units, so the
tail node floats, and that node is also the input pair's n-well. MI1 (W = 320, L = 3) had its gate on
OUT. The first time OUT climbs far above the level at which the comparator fell asleep (near VREF),
MI1's gate pushes the floating node, which then relaxes over microseconds; the charge that comes back
through MI1's gate pulls OUT through the charge amplifier's closed-loop output resistance. After one
lit frame the node stays where that frame left it, so later frames settled as the amplifier alone.
The same tail made the frame bench's 4 nA frame read back to back differ from the one after 100 us
of idle (the idle-frame row, 3.92 mV at ff in the CI of commit 043e431).

**Fix.** The comparator keeps the pair's gate charge off OUT while it sleeps: an input switch (MGN,
MGP, W = 2, L = 0.5) from INP to MI1's gate, on while awake, and MGH holding that gate at INN (VREF)
while asleep, so that the pair rests balanced at the level where it wakes; EN comes from EN_B through
an inverter inside the cell, so the cell's ports are unchanged. The frames' load on OUT is then the
switch's junctions alone; the `settle` and `ota_loop` benches take the comparator cell asleep as that
load in place of the 0.7 pF (lighter: the worse case for phase margin).

**Attempts.**
1. The input switch and its hold, nothing on INN: the row met (187.3 ns at ss; tt 196.0 ns, ss
   85 C 6.3 nA 1 V step met, ss x4 3.45 nA 139.3 ns), but the `comparator` bench's nominal offset
   moved from -0.016 to -0.327 mV (tt), -0.241 (ss), -0.252 (ff), and its hysteresis from +0.10 to
   -0.01 mV: the latch's kick through MI1's drain overlap moved MI1's gate through the switch's
   resistance, MI2's not.
2. A dummy of the switch on INN, always on (MDN, MDP): the offset is back to -0.017 / -0.010 /
   -0.016 mV and the hysteresis to 0.10 / 0.12 / 0.09 mV (tt / ss / ff, `signoff sim
   signoff/arclume.toml comparator --corner tt,ss,ff`). Landed.

**Bench.** The `cosim` bench's SR latch started from a .nodeset; with the switched inputs the
operating point at ss left it set, so CMP never rose at the first latch and the slowest decision
read 1,630 ns. It now starts from an .ic (31.9 ns at ss, as before).

**What moved with it** (`signoff sim signoff/arclume.toml` of every bench but logic and flow, commit
fa45faa, against the CI of commit 043e431): the row first_frame_settling 187.3 ns at ss; `settle`
224.5 -> 183.9 ns at ss (its load lighter); the idle-frame row 3.92 -> 0.002 mV at ff, 0.013 mV
worst; read noise 491.5 -> 507.4 uV (limit 600), the OTA's term rising with the lighter load; least
phase margin 75.4 -> 74.5 deg; the exposure row, still pending, 1.03 / 1.06 -> 0.88 / 1.39 % at
ss / ff (doc/notes/overexposure-glint.md). The bias fault still fails settling (1,629 ns at ss, a
patched copy). The README and the datasheet carry the run's figures.

**Crossings** (`signoff sim signoff/parts/crossings.toml BENCH --corner ss_hot,ff_lowv_hot,ff_cold,
ss_rc_low,ff_rc_high`, commit fa45faa): `first_frame` settles in 252.1 / 187.4 / 147.5 / 167.9 /
225.4 ns (6.3 nA at ss_hot and 6.5 nA at ff_rc_high, where 6.15 nA steps OUT less than 1 V); the
comparator's offset stays within 0.017 mV of zero, its slowest decision 37.1 ns (ss_hot); `cosim` ends
on code 34 unflagged at each; `sleep_step` at most 0.083 mV (ff_cold); least phase margin 72.6 deg
(ss_rc_low), 77.6 deg in x4 (ff_cold).
