# Trim step moves +-12 % over the MIM corners

**What failed.** The trim bench (schematic) gives a step of 1.997 mV at tt, 2.232 mV at ss
(cap high) and 1.769 mV at ff (cap low), with VSTEP = 0.212 V.

**Cause.** Cu must be 1/100 of C2, so its unit (W = L = 1.43 um) is far smaller than C2's (11 um).
The kit's MIM model widens both sides by dw = 0.15 +- 0.095 um: on the small unit that moves C by
+-13 %, on the large one by +-1.7 %. The area term moves both alike and cancels.

**Fix.** None needed for the function: the search decides on OUT against VREF, so any step near
2 mV calibrates; the half unit (0.523 / 0.550 / 0.498 steps at tt / ss / ff) still rounds to the
nearer code, and quantisation is +-1.1 mV at worst (budgeted +-1.0 mV at tt, where the step is
2.00 mV). DNL from the nominal corner runs is under 0.005 LSB; with MIM mismatch
(0.47 %um/sqrt(area), unit 2.5 um2: 0.30 % per unit) the 31-32 transition has sigma ~0.024 LSB,
far inside 1/4 LSB. A steadier step would need C2 and Cu from units of equal perimeter-to-area
ratio, e.g. a capacitive divider ahead of C2; not pursued.
