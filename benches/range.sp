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
Iph pdm detc PWL(0 0 16.00u 0
+ 29.00u 0   29.01u 0.8n 42.00u 0.8n 42.01u 1.6n 55.00u 1.6n 55.01u 2.4n
+ 68.00u 2.4n 68.01u 3.2n 81.00u 3.2n 81.01u 4.0n 94.00u 4.0n 94.01u 4.6n
+ 107.0u 4.6n 107.01u 5.2n 120.0u 5.2n 120.01u 5.8n 133.0u 5.8n 133.01u 6.4n
+ 146.0u 6.4n 146.01u 7.0n 159.0u 7.0n 159.01u 7.5n 180u 7.5n)

* start pulses every 13 us from 16.02 us
Vstart start_s 0 PULSE(0 {dvdd} 16.02u 2n 2n 96n 13u 12)

.save v(out) v(vrefc) v(clk) v(rst_n) v(start) v(cal_done) v(clamp) v(s2) v(s3) v(half) i(vphm) i(vavdd)
.control
set wr_singlescale
set wr_vecnames
tran 2n 172.2u 0 5n
wrdata range.txt v(clk) v(rst_n) v(start) v(cal_done) v(clamp) v(s2) v(s3) v(half) v(out) v(vrefc) i(vphm) i(vavdd)
.endc
.end
