* cal -- start-up calibration, then a calibration on demand in x4, clamp to comparator, with the logic
*
* The readout from the clamp to the comparator (arclume_readout), the bias bank and the logic, from an
* AVDD ramp with the reset timing of R3. The column is driven by a stand-in for a pixel in reset: its
* follower's level (1.1 V) through the follower's output resistance (~5 kohm at 10 uA) and the column
* line (~2 kohm, ~2 pF). Each mismatch sample is one run, and calibrates twice:
*   1. at power-up, in x2 (gain4 low): rst_n rises at 11.02 us, cal_done 63 cycles later;
*   2. on demand, in x4: gain4 rises at 17.52 us (cal_done falls: the pin differs from the gain
*      register), a 200 ns cal pulse at 17.62 us; the logic loads gain4 into its register as that
*      calibration starts (the comparator wakes with it) and raises cal_done when the x4 code is in.
* Figures (arclume.measure.readout cal), of the first: residual_offset_mv (OUT - VREF with the final
* code, S2 closed), pretrim_offset_mv (code 32, half unit at rest), cal_cycles (clock edges from rst_n's
* release to cal_done), cal_err, cal_sat, cal_flagged; of the second the same with a 4 (residual4_...,
* pretrim4_..., cal4_cycles from the calibration's first cycle, where cmp_en rises, to cal_done,
* cal4_flagged).

.include $ROOT/benches/common/fixture.spice
.include $ROOT/spice/arclume_channel.spice
.include $ROOT/spice/ctrl_io.spice

Xbias ibias vbp vbn_col vbn_ota vbp_cmp avdd 0 bias
Xro avdd 0 dvdd 0 col vcdsc vcds4c vbiasc vrefc vstepc vbn_col vbn_ota vbp_cmp
+ clamp s1 s2 s3 latch trim5 trim4 trim3 trim2 trim1 trim0 half g4 cmp_en cmp out arclume_readout

* pixel stand-in and column line
Vpixsf sf_s 0 PWL(0 0 {tramp} 1.1)
Rpixsf sf_s colp 5k
Rcol1 colp col1 500
Ccol1 col1 0 0.5p
Rcol2 col1 col2 500
Ccol2 col2 0 0.5p
Rcol3 col2 col3 500
Ccol3 col3 0 0.5p
Rcol4 col3 col 500
Ccol4 col 0 0.5p
* the pixel's controls end on their wire load here
Crst rst_pix 0 20f
Csel sel 0 20f

* the logic's inputs: no frame; gain4 raised and a calibration asked for after the first one
Vstart start_s 0 0
Vgain4 gain4_s 0 PWL(0 0 17.52u 0 17.522u {dvdd})
Vcal cal_s 0 PWL(0 0 17.62u 0 17.622u {dvdd} 17.82u {dvdd} 17.822u 0)
Vtint13 tint13_s 0 0
Vtint12 tint12_s 0 0
Vtint11 tint11_s 0 0
Vtint10 tint10_s 0 0
Vtint9 tint9_s 0 0
Vtint8 tint8_s 0 0
Vtint7 tint7_s 0 0
Vtint6 tint6_s 0 PWL(0 0 {tramp} {dvdd})
Vtint5 tint5_s 0 PWL(0 0 {tramp} {dvdd})
Vtint4 tint4_s 0 0
Vtint3 tint3_s 0 0
Vtint2 tint2_s 0 PWL(0 0 {tramp} {dvdd})
Vtint1 tint1_s 0 0
Vtint0 tint0_s 0 0

* Finer steps while the second calibration's comparator decides (the fixture's latch_steps): the
* cal pulse at 17.62 us is taken through the logic's synchroniser, and that calibration's cycle 0 is
* the clock edge at 17.9 us (its half unit drops at cycle 24, 20.3 us).
Xfine2 0 latch_steps e0=17.9u

.save v(out) v(vrefc) v(clk) v(rst_n) v(cal_done) v(cal_sat) v(cal_err) v(half) v(cmp_en) v(g4)
.tran 2n 25.2u 0 5n
.control
set wr_singlescale
set wr_vecnames
run
wrdata cal.txt v(clk) v(rst_n) v(cal_done) v(cal_sat) v(cal_err) v(half) v(cmp_en) v(g4) v(out) v(vrefc)
.endc
.end
