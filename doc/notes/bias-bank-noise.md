# Bias bank noise dominated the read noise

**What failed.** The first `noise` run (tt, 85 C, schematic) gave read_noise_uv = 765 uV, above the
600 uV row. Its largest term was the bias bank, 581 uV at OUT, more than the CTIA itself (339 uV).
By device: the VBP feed mirror (nfet W=4 L=1, 2 uA) 396 uV, mostly 1/f; the input diode (W=10
L=1) 254 uV; the chain that made VBN_COL (nfet copy, pfet diode W=4 L=1, pfet copy, nfet diode)
about 330 uV together.

**Cause.** Every bias output was a bare diode gate. Noise current of each small mirror device went
straight into the pixel load (VBP diode only 2:1 to the load) and into the column sink (2:1 to its
diode), with the full bandwidth of the CTIA loop (0.5 MHz) and of the follower (several MHz), far above
the 1/T = 100 kHz where the CDS stops removing it. Short (L = 1 um), small devices added 1/f.

**Fix** (xschem/bias.sch):
- the input diode is now L = 2 (W = 10), the column sink's L, so VBN_COL is the input diode's own
  gate voltage; the VBN_COL chain is gone;
- VBN_COL and VBP each leave through a low-pass that carries no DC current: a triode MOS (nfet
  W=0.5 L=10, gate AVDD; pfet W=1 L=2, gate AVSS) and 5 pF of MIM to the load's source rail,
  corners ~150-200 kHz, tau < 1 us at power-up;
- the VBP diode carries 5 uA at five times the load's W (W=20 L=4), so its noise reaches the load
  divided by 5; its feed is a full copy of the input diode (W=10 L=2).
Bank current stays 15 uA besides IBIAS.

**Run** (a development configuration, build/dev/frontend.toml, not kept: the same cells and the bench of signoff/parts/frontend.toml). `signoff sim CONFIG noise --corner tt --at temp=85` (schematic): bias term
192 uV, read_noise_uv 533 uV with the charge amplifier's budget line (295 uV) in place of its
simulation.
