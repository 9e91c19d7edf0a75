# Charge amplifier gain 1.88-1.92 instead of 2, and the dark level above VREF

**What failed.** With C1 = 4 and C2 = 2 identical MIM units, the settle bench (schematic) gave a
0.951 V step at tt for V1 - VBIAS = 0.5 V (0.958 at ss, 0.941 at ff) where 1.000 V was expected, and
the trim bench put the dark output (V1 = VCDS = 1.10 V, code 32) at 0.935 V at tt (0.927 ss,
0.944 ff) instead of VREF = 0.9 V. The first trim step came out 1.884 mV at VSTEP = 0.200 V.

**Cause.** Two terms. (1) The OTA's M2 (W = 80 um) has its gate on SUM and its drain on OUT: its
gate-drain overlap (cgdo + cgdl of nfet_g5v0d10v5, ~0.32 fF/um, ~26 fF) lies in parallel with C2
(0.497 pF): about -5 %. (2) Finite loop gain, 1/(A beta) with beta ~0.23: about -1.3 %. The device
listing (`show ... cgd`) hides (1), since it prints the intrinsic capacitance only. The dark offset
is this gain error times the lever VBIAS - VREF = 0.4 V (~24 mV at tt), plus S3's injection (+6 mV).

**Fix.** Kept the pair's width (its gm and area carry the noise budget's charge-amplifier line);
C1/C2 stays 2 by unit count, so the MIM corner still does not move it; the deficit moves with the
nfet's oxide only (+-1 % over the corners). VSTEP is set to 0.212 V, which makes the trim step
1.997 mV at tt (trim bench, schematic). The pre-trim dark offset of +27 ... +44 mV stays inside the
trim range (+-62 mV) with 18 mV to spare at ff, the worst. The model takes the measured gain, not 2.
If more margin is needed, VCDS = VBIAS - 0.4 V/G (1.088 V for G = 1.90) recentres the dark level;
that is a reference level of the channel, not a change inside the block.
