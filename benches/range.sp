* range -- the whole readout path at twelve charge levels up to 75 fC (R2)
*
* Whole channel with its logic from an AVDD ramp: dark calibration, then twelve frames, one charge
* level each, 0 8 16 24 32 40 46 52 58 64 70 75 fC (denser near the top), so that OUT passes dark +
* 1.6 V at every corner (at ss, MIM high, Cint ~69 fF). The photocurrent is held for the whole frame;
* the charge of each frame is measured from it over the integration window (clamp open to S3 open).
* Figures (arclume.measure.readout range): linear_range_v and inl_pct, and each frame's point.

.include $ROOT/benches/common/fixture.spice
.include $ROOT/spice/arclume_channel.spice
.include $ROOT/spice/ctrl_io.spice

Xch avdd 0 dvdd 0 pd vpixc vcdsc vbiasc vrefc vstepc ibias rst_pix sel clamp s1 s2 s3 latch
+ trim5 trim4 trim3 trim2 trim1 trim0 half cmp out arclume_channel

Cpd pd detc 100f
Vphm pd pdm 0
* photocurrent = charge / 10 us, stepped during each frame's pixel reset
Iph pdm detc PWL(0 0 18.00u 0
+ 31.00u 0   31.01u 0.8n 44.00u 0.8n 44.01u 1.6n 57.00u 1.6n 57.01u 2.4n
+ 70.00u 2.4n 70.01u 3.2n 83.00u 3.2n 83.01u 4.0n 96.00u 4.0n 96.01u 4.6n
+ 109.00u 4.6n 109.01u 5.2n 122.00u 5.2n 122.01u 5.8n 135.00u 5.8n 135.01u 6.4n
+ 148.00u 6.4n 148.01u 7.0n 161.00u 7.0n 161.01u 7.5n 182.00u 7.5n)

* start pulses every 13 us from 18.02 us
Vstart start_s 0 PULSE(0 {dvdd} 18.02u 2n 2n 96n 13u 12)

.save v(out) v(vrefc) v(clk) v(rst_n) v(start) v(cal_done) v(clamp) v(s2) v(s3) v(half) i(vphm) i(vavdd)
.control
set wr_singlescale
set wr_vecnames
tran 2n 174.2u 0 5n
wrdata range.txt v(clk) v(rst_n) v(start) v(cal_done) v(clamp) v(s2) v(s3) v(half) v(out) v(vrefc) i(vphm) i(vavdd)
.endc
.end
