# Comparator asleep: its input pair kicks OUT as it lets go

**What failed.** The first cut of the comparator's sleep cut the preamplifier's tail units (MTS, a
pfet W=8 L=0.5 in series at MT1/MT2's sources, gates left on VBP_CMP) on the same clock edge as
cal_done rises, as the plan put it (awake through every calibration, asleep otherwise). On the
`sleep` bench (benches/sleep.sp: the readout with S2 holding OUT at code 32, the comparator latched
twice awake, then cmp_en falls) OUT dropped by 16 mV within 50 ns and crept back over microseconds:

| corner | kick (span of OUT) | OUT 400 ns after | settled step (10 us after) |
|---|---|---|---|
| tt | 16.1 mV | -1.30 mV | 0.092 mV |
| ss | 12.8 mV | -0.85 mV | 0.060 mV |
| ff | 18.8 mV | -1.75 mV | 0.101 mV |

(`signoff sim signoff/arclume.toml sleep --corner tt|ss|ff`, 2026-12-23; comparator, bias and shifters
schematic, charge_amp, cds_clamp and trim_dac extracted.) The settled step is within the 0.2 mV row,
but 400 ns after cal_done, where the calibration's residual is read and where OUT is valid after
any transfer, OUT still sat up to 1.75 mV low: a sleep at cal_done's edge would have moved every
calibration row's reading by that much.

**Cause.** The input pair (two pfets W=320 L=3, sources and n-well on the tail node) holds its channel
charge under the gate on OUT. With the tail current cut, the tail node falls by about 0.1 V in the
first 50 ns (the pair's own current discharges the n-well), and the gate charge of MI1, about 40 fC,
leaves OUT; the charge amplifier's loop (closed-loop output resistance ~12 kohm at low frequency)
returns OUT as the tail node's slow decay goes on. The charge on SUM is untouched, so OUT comes back
to within 0.1 mV.

**Fix.** The logic keeps the comparator awake for SLEEP_CYCLES = 5 cycles after cal_done's edge
(rtl/arclume_ctrl.sv): the sleep lands 500 ns after the calibrated level is valid, in idle, or in the
reset state of a frame begun at once from a held start, where S3 is closed. A slower gate drive for
MTS was weighed and left: to keep the kick's current under the 0.2 mV the row allows it would need a
ramp of microseconds (nA into a capacitor), a delay line whose spread over corners the logic would
have to cover anyway. The sleep row judges the settled step (OUT 10 us after cmp_en falls, against
OUT before); the calibration rows are read before the sleep.
