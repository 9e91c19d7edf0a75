# Read noise with 7 % of margin on an estimate

**What failed.** The first cut's read noise was 559 uV rms at tt, 85 C (schematic, `noise` bench),
against the row's 600 uV: a 7 % margin on an estimate whose terms are judgement calls (closed
switches as kT/C, the OTA's two samples combined with their correlation). The review of the first cut
asked for at most 510 uV, easing no other row. The two largest terms were the OTA (329 uV at OUT:
270 frozen on SUM as S3 opens, 196 during the transfer) and the CTIA (315 uV).

**Cause.** Both are thermal noise integrated over a bandwidth that a capacitance sets. Device by
device (the front end's `.noise` at B, CDS-weighted; the OTA alone, its output current): the CTIA term
is M1's channel noise (141 uV at B, 1/f only 57) and M2's (72 uV); its bandwidth is
gm1 beta / (4 CL) with CL = 1.5 pF. The OTA term is the pair's channel noise (M2 the largest, then M1
and the tail M5, whose noise reaches OUT above the mirror's pole), sampled on what OUT and SUM carry
in the reset loop (about 3 pF: C1 through Cc, the trim array, the comparator, the next stage) and
again through the amplify loop's bandwidth. Neither term depends on gm: kT/C with a factor of the
devices' excess noise.

**Fix.** Two capacitors, each a kit MIM:
- ctia_pixel: CL 1.53 pF -> 3.0 pF (38.5 um square). CTIA term 315 -> 238 uV, bias bank term 179 ->
  162 uV (its noise reaches the CTIA output through the same bandwidth). The reset-level climb at
  power-up (1 uA into CL) takes about 1.5 us longer; the check transfer of the calibration flags a
  release of rst_n that comes too early (early-reset-check.md).
- charge_amp: CL = 1.47 pF (27 um square) from OUT to AVSS, the output's band limit: OTA term
  329 -> 258 uV (frozen 216, transfer 151). Settling at ss grows 152 -> 269 ns of the 400 allowed;
  phase margins rise (ota_loop 76.6 / 77.5 deg at ss / ff, ctia_loop 89.1 / 89.2 deg).
A third candidate, a longer column sink (follower term, 195 uV), was not needed and not made.

**Runs** (a development copy of the tree, not kept: the same benches and configuration;
`signoff sim CONFIG noise --corner tt --at temp=85`, schematic): first cut 558.8 uV; CL 3 pF alone
513.1 uV; with the output MIM 470.9 uV. `signoff sim CONFIG settle --corner ss`: 269.3 ns.
`ota_loop` and `ctia_loop` at ss and ff as above. The figures of the signed-off design are those of
the whole sign-off run in the README and the datasheet; the budget is in the datasheet.
