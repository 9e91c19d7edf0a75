# charge_amp layout: false MIM capacitance from full top-plate contacts

One failure met while drawing `layout/charge_amp.tcl`. Figures are from `signoff extract
signoff/charge_amp.toml charge_amp` (coupling capacitors of the extracted netlist) and
`signoff sim signoff/charge_amp.toml charge_amp_block --corner tt|ss|ff` (extracted layout).

**What failed.** In the first cut every MIM (C1, C2, CL and the dummies) had its top plate contacted
over its whole area, as the kit's generator does by default, with metal4 over the contact. The
extracted netlist then carried 49.6 fF from SUM to c1l, 34.5 fF from SUM to OUT and 94.1 fF from
OUT to AVSS as wiring. Most of it is not there in silicon.

**Cause.** Magic's sky130A extraction keeps the capm (plane cap1) outside the metal3-metal4 plane
order, so it does not screen metal4 from metal3: metal4 over a top-plate contact is booked as
metal4-to-metal3 overlap, 84 aF/um2, on top of the MIM device itself. Each 11 um unit got about
9.4 fF of it (between SUM and its bottom plate), CL about 59 fF (OUT to AVSS). In silicon the capm,
which is the metal4's own net, lies between and screens it. Because every unit got the same amount,
C1/C2 held (the gain moved by 0.2 %), but SUM and OUT carried false load.

**Fix.** The top plate is contacted along a 2 um strip through the middle of each MIM, and SUM runs
on metal4 straps over those strips and up the gap between two columns (no metal3 under it). The
same couplings are now 14.9 fF, 17.0 fF and 36.6 fF. Settling at tt / ss / ff: 301.7 / 308.7 /
287.4 ns before, 297.5 / 304.7 / 283.0 ns after; gain 1.866 / 1.882 / 1.846 before, 1.862 / 1.879 /
1.841 after.

What is left of SUM to OUT beyond the units' share (about 10 fF) was not separated in a run; by
estimate most of it is the OTA's M2, whose drain contacts and metal run beside its gates (the wiring
part of the gate-drain coupling, in parallel with C2), and a little is S3's two lines. With it the
extracted gain stays about 1.7 % under the schematic's (1.895 / 1.908 / 1.877, same bench,
`--schematic`).
