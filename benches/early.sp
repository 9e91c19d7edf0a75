* early -- rst_n released before the channel's power-up time: the calibration ends right or flagged
*
* The whole channel with its logic from an AVDD ramp, as the frame bench, but with rst_n released at
* trel (the row's `at` sets it: 2 to 8 us after the supplies are good at 1 us, where the channel asks
* 10 us), while the pixel may still climb to its reset level. The photodiode draws 4 nA through
* power-up and calibration (a lit scene), then nothing; one dark frame follows calibration. A front end
* still moving while the calibration samples it shifts the code; the check transfer (four times the
* search's clamp-to-S3 interval) must then raise cal_err, or the dark frame must read within the
* residual row's 4 mV. The record runs to 19.3 us after the release, past the dark frame's output valid.
* Figures (arclume.measure.readout early): cal_flagged, dark_offset_mv and unflagged_offset_mv (the
* dark offset when no flag is up, 0 when one is).

.include $ROOT/benches/common/fixture.spice
.include $ROOT/spice/arclume_channel.spice
.include $ROOT/spice/ctrl_io.spice
.include $ROOT/benches/common/inputs_static.spice

* the release of rst_n: the fixture's default (10 us after the supplies) replaced by the row's instant
.param trst={trel}

Xch avdd 0 dvdd 0 pd vpixc vcdsc vcds4c vbiasc vrefc vstepc ibias rst_pix sel clamp s1 s2 s3 latch
+ trim5 trim4 trim3 trim2 trim1 trim0 half g4 cmp_en cmp out arclume_channel

* photodiode: 100 fF to the detector common, lit at 4 nA until calibration is done (6.3 us after trel)
Cpd pd detc 100f
Vphm pd pdm 0
Iph pdm detc PWL(0 4n {trel + 6.5u} 4n {trel + 6.51u} 0)

* one start pulse (100 ns) after calibration
Vstart start_s 0 PWL(0 0 {trel + 7u} 0 {trel + 7.002u} {dvdd} {trel + 7.1u} {dvdd} {trel + 7.102u} 0)

.save v(out) v(vrefc) v(clk) v(rst_n) v(start) v(cal_done) v(cal_sat) v(cal_err) v(clamp) v(s2)
+ v(s3) v(half) i(vphm)
* to the dark frame's output valid (S2 closes 11.4 us after the start's edge, OUT valid 0.4 us later)
.tran 2n {trel + 19.3u} 0 5n
.control
set wr_singlescale
set wr_vecnames
run
wrdata early.txt v(clk) v(rst_n) v(start) v(cal_done) v(cal_sat) v(cal_err) v(clamp) v(s2) v(s3) v(half) v(out) v(vrefc) i(vphm)
.endc
.end
