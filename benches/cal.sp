* cal -- start-up calibration, clamp to comparator, with the search logic
*
* The readout from the clamp to the comparator (arclume_readout), the bias bank and the logic, from an
* AVDD ramp with the reset timing of R3. The column is driven by a stand-in for a pixel in reset: its
* follower's level (1.1 V) through the follower's output resistance (~5 kohm at 10 uA) and the column
* line (~2 kohm, ~2 pF). Each mismatch sample is one run. Figures (arclume.measure.readout cal):
* residual_offset_mv (OUT - VREF with the final code, S2 closed), pretrim_offset_mv (code 32, half unit
* at rest) and cal_cycles (clock edges from rst_n's release to cal_done).

.include $ROOT/benches/common/fixture.spice
.include $ROOT/spice/arclume_channel.spice
.include $ROOT/spice/ctrl_io.spice

Xbias ibias vbp vbn_col vbn_ota vbp_cmp avdd 0 bias
Xro avdd 0 dvdd 0 col vcdsc vbiasc vrefc vstepc vbn_col vbn_ota vbp_cmp
+ clamp s1 s2 s3 latch trim5 trim4 trim3 trim2 trim1 trim0 half cmp out arclume_readout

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

Vstart start_s 0 0

.save v(out) v(vrefc) v(clk) v(rst_n) v(cal_done) v(half)
.control
set wr_singlescale
set wr_vecnames
tran 2n 18.5u 0 5n
wrdata cal.txt v(clk) v(rst_n) v(cal_done) v(half) v(out) v(vrefc)
.endc
.end
