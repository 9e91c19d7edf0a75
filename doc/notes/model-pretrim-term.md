# The model's offset before trim sat 4-5.5 mV below the channel's

**What failed.** The real-number model's offset before trim (OUT - VREF of a dark transfer at code 32)
sat 4 to 5.5 mV below the whole channel's, so its trim codes ran 1 to 3 below the transistors', while
its gain agreed within 0.4 %. From the sign-off run of 2026-12-23 before the modes (model bench, tt,
core extracted): pre-trim 18.66 mV (model) against 22.63 mV, code 41 against 43. At ff with AVDD 3.0 V
and DVDD 1.62 V: 23.4 against 28.1 mV, code 45 against 48.

**Cause.** The model takes its offset from the charge amplifier's block bench (the transfer's fit,
OUT_OFFSET_V) plus the clamp's step at B times the gain (CLAMP_INJ_V from the clamp's block bench).
Two terms of the channel's calibration transfer were missing from those benches:
1. The switch controls. The block benches drove S1 S1_B S2 S2_B S3 S3_B, and the clamp's pair, from
   ideal complementary AVDD-level sources through 1 kohm with 2 ns (5 ns) edges. In the channel each
   pair comes from a kit buffer and the level shifter, whose complement leads its true output by
   about 1.5 ns with edges of 0.2-0.7 ns: that sets how S3's channel charge splits onto SUM. With the
   ideal drive the charge amplifier's bench read OUT 3.3 mV lower at tt than the channel; the clamp's
   step at B was -0.05 mV against -0.17 mV through the shifter.
2. The load of the transfer. The charge amplifier's block bench has the trim array as a plain MIM on
   SUM and the comparator as a capacitor on OUT; the channel has the trim DAC's switches and plates
   at code 32 and the comparator's input pair awake. After the first fix this left the model 1.6 mV
   low at ff in x2 and 2.3 mV in x4 (sign-off run of 2026-12-23, commit 1a4c56a).

**Fix.** (1) The charge amplifier's and the clamp's block benches drive every switch as the channel
does, from 1.8 V edges through a sky130_fd_sc_hd__buf_2 and the level_shifter (benches/
charge_amp_block.sp, cds_clamp_block.sp). (2) The model's offset comes from the readout's own transfer:
the `sleep` bench (benches/sleep.sp: clamp, charge amplifier, trim DAC at code 32 and the awake
comparator, every switch through its buffer and shifter, the column from a stand-in for a pixel in
reset) prints OUT - VREF 0.69 us after S2 closes, before the first latch (pretrim_mv); the model bench
runs it as a block run in the row's gain and sets OUT_OFFSET_V (OUT_OFFSET4_V in x4) to it less the
clamp's step times the gain. The charge amplifier's block bench still gives the transfer's gain, its
curvature and OUT's limits. Nothing is fitted to the whole-path run.

**After** (model bench, `signoff sim signoff/arclume.toml model --corner ff --at gain4=0,1`,
2026-12-23, commit b3d00c0, core extracted): pre-trim error 0.02 mV (x2) and 0.45 mV (x4), code error
0 in both gains. The rows model_pretrim and model_code (and their x4 twins) hold them at every corner;
the sign-off run gives the figures at tt and ss.

**Gain, in the same work.** With the pixel redrawn for overexposure and the clamp hold at 7 cycles, the
model's gain rose 1.1 to 1.5 % (x2) and 1.7 to 2.1 % (x4) above the transistors' (x4 at ff: 2.07 %,
over the 2 % row). The pixel bench read the CTIA's swing from 0.9 us after the reset's release; the
frames sample it 0.7 us after. The model now takes its front end at the frame's instants (benches/
pixel.sp cto_clamp_v, cto_s3_v: 0.7 us after the release and 10 us later), so the CTIA's lag as the
frames have it is in CINT_F: 1.15 % (x2) and 1.67 % (x4) at ff (same run).
