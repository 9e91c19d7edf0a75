# Dark frames off by 5 mV at ff once the pixel's CL doubled

**What failed.** With the pixel's CL at 3 pF (read-noise-margin.md) and the core extracted, the
`frame` bench read the dark frame after a lit calibration at +3.08 mV (tt), -0.91 mV (ss) and
+5.35 mV (ff) from VREF: the project's row dark_offset_after_lit_calibration (<= 4 mV) missed at ff.
The calibration's own residual was +0.85 / +0.59 / -0.55 mV: the frame carried 2.2 / -1.5 / 5.9 mV
that the calibration never saw.

**Cause.** A frame releases the pixel reset and opens the clamp 1 us later; the reset switch's
injection is integrated on Cint and the CTIA settles it with tau = CL / (gm1 beta). Calibration keeps
the pixel in reset (S1 of the second review), so whatever is still settling when the clamp opens is
read as signal in every frame and never trimmed. Doubling CL doubled tau; hot (ff, 85 C) gm1 at 1 uA
is lowest, tau longest.

**Fix.** The pixel's load carries 2 uA, not 1 (M2 W=4 -> 8, L=4; the VBP diode W=20 -> 40 with 10 uA
from the bias block's M4, W=10 -> 20, so that the 5:1 ratio that divides the bank's noise holds):
gm1 doubles (weak inversion), tau halves, and the CTIA's noise is unchanged (its bandwidth and its
density both scale with gm1). And the frame releases the pixel reset at cycle 5, not 10, so the CTIA
has 1.5 us, not 1, before the clamp opens; the reset state of cycles 0-4 still resets the charge
amplifier (the idle state already holds the pixel in reset). Supply current +6 uA.

**Runs** (a copy of the tree with the core extracted, not kept: the same configuration; `signoff
sim signoff/arclume.toml frame --corner tt|ff`, and `noise --corner tt --at temp=85`):
load 2 uA alone: dark offset +1.65 mV (tt), +2.26 mV (ff), calibration residual +1.05 / -0.23 mV;
read noise 494.2 uV, of which the bias bank 204.7 uV with the diode still at 5 uA, and 484.7 uV with
the diode at 10 uA (bias 181.9 uV). The reset released at cycle 5 came after these runs; the figures
of the design as it stands are those of the whole sign-off run (README, datasheet).
