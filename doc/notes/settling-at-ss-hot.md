# Settling at the slow corner, hot: no margin left

**What failed.** With the output band limit (CL = 1.47 pF on OUT, read-noise-margin.md) and the
layout extracted, the charge amplifier settled a 1 V step in 297 ns at ss, -40 C (the settling row's
corner), but in 386 ns at the crossing ss_hot (ss devices, 3.0 V, 85 C, MIM high) in the channel's
`settle` bench, and in 399.6 ns at ss_hot in the block's own bench (charge_amp_block, extracted):
0.4 ns inside the 400 ns that the specification asks at ss, -40 C.

**Cause.** Hot and slow, the 50 uA tail gives the pair less gm (mobility) and the output less slew
(50 uA into ~3.7 pF), while the load now carries CL for the noise. The first cut's 152 ns at ss had
hidden it.

**Fix.** The OTA's tail current 50 -> 71 uA: the bias block's VBN_OTA diode W = 10 -> 7 (L = 1,
nf = 5), the drawn tail (W = 100) unchanged. `settle` (channel, core extracted): ss 297 -> 221 ns,
ss_hot 386 -> 297 ns. Read noise 465.7 -> 471.6 uV (tail noise), phase margin 75.2 deg least
(ota_loop, tt/ss/ff), loop gain at dark 37.5 / 40.1 / 34.8 dB; supply current +21 uA.

**Runs** (a copy of the tree with the core extracted, not kept: the same configurations).
`signoff sim signoff/parts/crossings.toml settle --corner ss|ss_hot`; `signoff sim
signoff/arclume.toml noise --corner tt --at temp=85`; `signoff sim signoff/arclume.toml ota_loop
--corner tt|ss|ff`. The case stays a row: the channel configuration holds the settle bench at
ss_hot (row settling_ss_hot).
