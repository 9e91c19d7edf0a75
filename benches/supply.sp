* supply -- mean analog supply current over a readout frame, from a transient
*
* Whole channel with its logic from an AVDD ramp: calibration, then one 40 pA frame. The mean of the
* AVDD current is taken from the frame's start pulse to its output valid (arclume.measure.readout
* supply: iavdd_ua), so the level shifters' switching and the comparator's idle are counted.

.include $ROOT/benches/common/fixture.spice
.include $ROOT/spice/arclume_channel.spice
.include $ROOT/spice/ctrl_io.spice
.include $ROOT/benches/common/inputs_static.spice

Xch avdd 0 dvdd 0 pd vpixc vcdsc vcds4c vbiasc vrefc vstepc ibias rst_pix sel clamp s1 s2 s3 latch
+ trim5 trim4 trim3 trim2 trim1 trim0 half g4 cmp_en cmp out arclume_channel

Cpd pd detc 100f
Vphm pd pdm 0
Iph pdm detc DC 40p

Vstart start_s 0 PWL(0 0 18.02u 0 18.022u {dvdd} 18.12u {dvdd} 18.122u 0)

.save v(out) v(vrefc) v(clk) v(rst_n) v(start) v(cal_done) v(clamp) v(s2) v(s3) v(half) i(vphm) i(vavdd)
.control
set wr_singlescale
set wr_vecnames
tran 2n 31.2u 0 5n
wrdata supply.txt v(clk) v(rst_n) v(start) v(cal_done) v(clamp) v(s2) v(s3) v(half) v(out) v(vrefc) i(vphm) i(vavdd)
.endc
.end
