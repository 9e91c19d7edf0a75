# Shifted controls shorted to their 1.8 V inputs in the channel top

**Seen:** the first operating point of `arclume_channel` in its reset state drew 2.84 mA from AVDD
(schematic, tt, 3.3 V, 27 C, a throw-away operating-point deck), where the blocks alone add up to
~0.31 mA.

**Cause:** the level shifters' AVDD-level outputs were named `clamp`, `s1`, `s2`, `s3`, `latch` and
`sel`, the same words as the 1.8 V ports `CLAMP`, `S1`, ... of the subcircuit. SPICE names are not
case-sensitive, so each shifter's output was wired to its own input: the shifters fought the 1.8 V
drivers.

**Fix:** the shifted nets are `<name>_a` and `<name>_ab` throughout `spice/arclume_channel.spice`, and
its header says why. The same operating point then drew 0.31 mA, which the comparator's idle current
dominated (a separate matter for the comparator).
