# OTA open-loop gain below the 60 dB target

**What failed.** The five-transistor OTA was to hold at least 60 dB over its output window
(0.6 ... 2.75 V at ss, 3.0 V, -40 C). On schematic DC sweeps of the OTA alone (development runs,
open loop, INP = VBIAS = 1.30 V) it reaches 53 dB at OUT = 0.9 V, 56 dB at 1.6 V and 53 dB at 2.3 V
at ss; 48 / 55 / 49 dB at ff 85 C with AVDD 3.0 V; it falls to 45 dB at 0.6 V and under 45 dB above
2.5 V at ss. With a first cut (pair W=40 L=1, mirror W=20 L=2) it was only 43-46 dB.

**Cause.** The g5v0d10v5 devices' output conductance: at 25 uA the nfet pair has gds ~0.35 uS
(L = 2, Vds ~1 V) and the pfet mirror ~0.45 uS even at L = 4...8, so gm/(gds2 + gds4) stays near
450 uS / 0.8 uS ~ 55 dB. The product gm/gds is set by lambda and gm/Id, not by current or W; a 5T
stage cannot reach 60 dB across 2 V of swing on these devices. At the window's ends the pair
(OUT < VBIAS - Vt) or the mirror (OUT > AVDD - Vdsat) leave saturation.

**Fix.** Pair W=80 L=2 (gds 3x lower than L=1 at the same gm/Id), mirror W=40 L=4 (Vdsat 0.28 V
keeps OUT up to ~2.5 V at ss), VBIAS lowered to 1.30 V (the pair stays saturated down to ~0.7 V at
ff 85 C; the tail still has 0.15 V above its Vdsat at ss -40 C). The 60 dB target is not met; what
it protects is met: the closed loop's static error is (1/beta) x the integral of dOUT/A, whose
curvature over 0.9 ... 2.3 V is below 2 mV (0.14 % of 1.4 V) at every corner in the sweeps, and a
development run of the charge amplifier's transfer at ss (V1 from 1.10 to 1.85 V, eight transfers)
is straight to 0.64 mV (best-fit line, 0.05 % of 1.4 V) over 0.93 ... 2.36 V, with gain 1.906. The finite gain costs ~1.3 % of conversion gain
(see charge-amp-gain-deficit.md). Loop gain at DC from the ota_loop bench (schematic):
dark 38.4 / 40.9 / 35.8 dB, top 41.3 / 40.9 / 41.2 dB at tt / ss / ff.
The range row (whole path) is the judge.
