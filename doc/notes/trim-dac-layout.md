# trim_dac layout: switch-row implant spacing, and DNL from SUM's wiring

Two failures met while drawing `layout/trim_dac.tcl`, each seen in `signoff run signoff/trim_dac.toml`
(extracted layout).

**1. Switch row DRC.** The kit generator's nfet_g5v0d10v5, each in its own p-tap ring, placed at
the generator's fixed-box pitch of 2.13 um so that neighbouring rings share a side, failed hvntm.2
(Magic 26, KLayout 13): the thick-oxide N tip implants of two neighbours were 0.68 um apart, under
0.7. At 2.15 um the rings overlap 0.02 um off, and the two rows of contacts on a shared side merged
into 0.19 um cuts: ct.1_b (KLayout 182; Magic's rules passed it).
*Fix:* 2.15 um pitch (the array's column pitch follows, 4.30 um), with tap contacts on each ring's
left side only (generator options `glc 1 grc 0`).

**2. DNL from SUM's metal over the plates and tracks.** First cut: each bottom plate 0.14 um around
its MIM plus a bar for its via2, and the rows of SUM joined by a metal5 strap over the boundary of
columns 7 and 8. Worst DNL 0.051 / 0.041 / 0.063 LSB at tt / ss / ff.
*Cause:* the extraction puts about 400 aF between SUM and each unit's plate net, but not alike. The
metal5 strap added about 60 aF to each unit in the two columns beside it (two of bit 2's four
units), and SUM's row straps crossed the bit 3-5 tracks in the gaps between units (about 18 aF a
crossing, on bit 3's tracks 0.47 fF in all).
*Fix:* one metal4 strap in the right-hand dummy column instead (0.035 / 0.028 / 0.043 LSB), then one
metal3 plate per unit over all eight track slots, up to the capm.11 limit below the next row's MIM,
so that the plates shield the tracks: 0.012 / 0.010 / 0.015 LSB.
*Cost:* the SUM-to-plate parasitic is now 0.69 fF on every unit alike. The extracted step
capacitance (the bench's `cu_ff`) is 5.68 fF at tt against 4.99 fF on the schematic (+14 %), and the
half unit is 0.574 steps against 0.530. With VSTEP = 0.212 V the channel's step would come out about
14 % above 2.0 mV once the drawn array replaces the schematic (estimated from the charge, not run on
the channel); a VSTEP near 0.186 V would bring it back.

**Step of the channel.** With the drawn array in the channel (`signoff sim signoff/arclume.toml trim
--corner tt|ss|ff`, the three core blocks extracted, VSTEP 0.212 V) the step was 2.200 / 2.407 /
2.004 mV at tt / ss / ff, against 1.997 mV on the schematic at tt (`--schematic`). The channel's
VSTEP is now 0.193 V (0.212 x 2.0 / 2.2), for 2.0 mV at tt on the extracted array; the step still
moves with the corners (trim-step-mim-corner.md). Part of the 0.69 fF a unit is not in silicon:
Magic's sky130A extraction books metal4 over a MIM's top-plate contact as metal4-to-metal3 overlap
(charge-amp-layout.md); here that is at most the capm area, 2.0 um2 x 84 aF/um2 = 0.17 fF a unit,
so the silicon's step would lie up to about 3 % below the extracted one.
