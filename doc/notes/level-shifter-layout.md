# level_shifter layout: the input inverter's body

**What failed.** The schematic (xschem/level_shifter.sch) gave the DVDD input inverter's nfet MNI
its body on DVSS, its source's net, as if the two supplies' grounds had wells of their own. The
process has no deep n-well here: every nfet, MNI and the latch's pull-downs alike, sits in the one
p-substrate, and the drawn cell's tap rings are one net with AVSS. A drawing of the cell
cannot match such a schematic in LVS, which compares the bodies too; the schematic was changed
before the first LVS run (`signoff run signoff/level_shifter.toml`).

**Cause.** The schematic's body pin, not the layout: DVSS and AVSS are separate nets at the pins, but
no nfet of this kit can have its body on a ground other than the substrate's without an isolated
well, and the channel's logic ground meets the analog one under every nfet anyway.

**Fix.** MNI's body is AVSS in the schematic (its source stays on DVSS, the logic's ground). In every
bench both grounds are 0 V, so nothing simulated moves; on a chip where DVSS bounces against AVSS,
MNI now sees that bounce as a body-to-source voltage (a few tens of mV shift of its threshold), as
the drawn device does. The cell is 15.5 x 21.8 um; DRC zero, LVS match; worst delay 3.68 ns at ss
(3.0 V, DVDD 1.62 V, -40 C), 3.11 ns at DVDD 1.62 V with AVDD 3.6 V, -40 C, extracted (signoff run
signoff/level_shifter.toml, 2026-12-23, commit 1f65e10).
