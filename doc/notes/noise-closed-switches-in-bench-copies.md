# Closed switches of the bench's copies made the noise spectra NaN

**What failed.** The first `noise` run with the charge amplifier simulated (tt, 85 C, schematic)
wrote spectra at B and at the lone OTA's output in which 11 devices had NaN densities: the
comparator's reset nfets XMR1-XMR4 (on while LATCH = 0) and the trim DAC's plate switches XMD0-XMD4,
XMU5 and XMUH (on at code 32). The measurement's check that the devices add up to
`onoise_spectrum` then failed, so no figure could be made.

**Cause.** The deck holds three parts in one circuit: the front end (F), the real charge-amplifier
path (A, with the comparator and trim_dac) and a lone OTA (O). Part A sits in its reset state during
the `.noise` runs of F and O, and its fully-on nfet_g5v0d10v5 switches (source near AVSS or VSTEP,
Vgs ~3 V, Vds = 0) get the kit's negative thermal noise, which ngspice reports as the square root of
a negative power. Part A is a bench copy that the real channel does not have at those outputs.

**Fix.** `arclume.measure.noise` keeps in each spectrum only its own part's devices (F: all but the
copies; O: the lone OTA and the bias bank). A non-finite device is allowed only inside a dropped part,
and the finite devices must still add up to `onoise_spectrum` within 2 %, which shows that the
dropped ones are negligible at that output. Part A itself never enters a `.noise` run; its closed
switches are kT/C or 4kT/gds estimates.

**Run.** `signoff sim signoff/arclume.toml noise --corner tt --at temp=85` (schematic):
read_noise_uv = 558.8 uV.
