# Overexposure: a glint read as a valid grey, and PD forward-biased

**What failed.** Frames lit at 40 nA (ten times full scale) saturated cleanly, but at 400 nA OUT fell
back to 1.72 / 1.21 / 2.17 V above dark (tt / ss / ff), levels that 68 fC (tt) and 54 fC (ss) inside
the linear range also give: a glint read as a valid grey, and a brighter one read darker. PD fell to
-0.61 V, forward-biasing the reset switch's junction on the CTIA's input.

**Cause.** After the pixel reset opens, the CTIA output can climb only at its load's slew (about
0.5 V/us at ss: 2 uA into 3 pF). With the clamp held 1.5 us after the release, a glint had already
climbed 0.72 V (ss) when the clamp took the reset level; the CDS difference was what was left of the
CTIA's swing above that. Once the CTIA saturates, nothing holds PD: the photocurrent pulls it below
AVSS.

**Fix, in the pixel** (xschem/ctia_pixel.sch, the reasons beside each device):
- M1 W=24 L=1.5 (the same 36 um2 for 1/f): 2 uA now in weak inversion, gm/Id 16.4 /V at 85 C against
  13.3, so the loop settles the reset's release in tau 0.28 us at tt.
- The reset gate at minimum size (nfet W=0.42, pfet W=1): their charges nearly cancel, and the release
  moves CTO by -2.7 / -0.3 / +1.6 mV (ss / tt / ff) against -3.2 / +7.5 / +14.7 mV before, so a short
  hold leaves little of it untrimmed.
- Anti-blooming MAB (nfet W=0.42 L=0.5, drain AVDD, source PD) with its gate on a threshold replica
  (MDA, fed ~50 nA by MPA from VBP): off while PD sits at the reset level, it feeds the photocurrent
  once the CTIA saturates. PD stays above +0.12 V at 1 uA at every corner.

**Fix, in the frame's timing.** The clamp hold HOLD_CYCLES is 7 cycles (0.7 us) in place of 15: a
glint climbs at most the slew times 0.7 us before the clamp opens. The hold trades two figures, both
measured on the `glint` bench (pixel, column, clamp, charge amplifier with the trim DAC, no logic;
`signoff sim signoff/arclume.toml glint --corner C --at hold=5,7,9 --at tint=25|100`, 2026-12-23,
pixel and bias schematic, core extracted):

| hold | glint at 1 uA above dark, tint 25: tt / ss / ff | 4 nA at tint 25 against tint 100, off proportion: tt / ss / ff |
|---|---|---|
| 5 (0.5 us) | 2.272 / 1.978 / 2.543 V | -1.50 / -0.16 / -2.82 % |
| 7 (0.7 us) | 2.255 / 1.919 / 2.539 V | -0.13 / +0.85 / -1.20 % |
| 9 (0.9 us) | 2.213 / 1.815 / 2.522 V | +0.61 / +1.34 / -0.26 % |

A shorter hold keeps the glint higher; a longer one lets the CTIA take up the light's ramp before the
clamp takes its reference (with the loop's time constant tau, the frame loses the light of
tau e^(-H/tau) of its exposure: a constant that weighs 4 times as much at tint 25 as at 100). At ss a
second, positive term of about the same size (OUT gains ~+2 % at tint 25 over the CTIA's own ratio,
seen from the CTIA output to OUT) pushes the other way; its cause is not traced. No hold of 5 to 9
cycles puts all three corners within the exposure row's 1 %: 7 is the least worst, and the row
exposure_proportion stays in signoff/pending with its figures (the three holds above are its
recorded attempts).

On the whole channel (`frame` bench, hold 7) the row read 1.03 % at ss and 1.06 % at ff until the
comparator's inputs were switched off OUT while it sleeps (doc/notes/first-frame-settling.md): the
tint-100 frame, the first lit one after the calibration, had carried the sleeping comparator's tail.
With that repair it reads 0.21 / 0.88 / 1.39 % (tt / ss / ff; `signoff sim signoff/arclume.toml
frame`, 2026-12-24): ss now within 1 %, ff further out, the row still pending.

**Glints at the rows' tints.** With the hold at 7 the `glint` row holds at every corner (its figures
in the README); OUT rises with light to its saturation and stays there up to 1 uA, and the next dark
frame reads within 1.3 mV (ss).

**Not met: a saturated reference.** Where the exposure is so long that the 4 nA frame saturates too
(tint 400: 160 fC), a glint reads a little below it: -76 mV at tt, -133 mV at ss, -54 mV at ff with
the hold at 7 (-38 / -69 / -25 mV at 5; `--at tint=400`). Both read above the linear range's top, as
saturated; the glint's reference is the CTIA's slewed level, the 4 nA frame's the reset level, and
only the latter reaches the amplifier's own clip. This stands in signoff/pending. At tint 100 (the
specification's frame) the glints read 1.25 / 1.01 / 1.40 V above the 4 nA frame (hold 7).
