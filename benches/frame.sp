* frame -- the whole channel with its logic from an AVDD ramp: calibration, then frames
*
* A lit scene at power-up: the photodiode draws 4 nA through power-up and calibration, which the
* calibration must not take for offset. Then a dark frame, a 40 pA frame (0.4 fC, the weakest signal),
* a 4 nA frame (40 fC), 100 us of idle at 4 nA, and one more 4 nA frame, which must equal the first.
* Frames start every 13 us from 18.02 us (a frame is 123 cycles; OUT is valid 400 ns after S2 closes).
* Figures (arclume.measure.readout frame): signal_v, weak_signal_mv, dark_offset_mv,
* idle_frame_error_mv, and the calibration's own with its flags (cal_flagged: cal_err or cal_sat up).

.include $ROOT/benches/common/fixture.spice
.include $ROOT/spice/arclume_channel.spice
.include $ROOT/spice/ctrl_io.spice

Xch avdd 0 dvdd 0 pd vpixc vcdsc vbiasc vrefc vstepc ibias rst_pix sel clamp s1 s2 s3 latch
+ trim5 trim4 trim3 trim2 trim1 trim0 half cmp out arclume_channel

* photodiode: 100 fF to the detector common, photocurrent drawn out of PD (measured by Vphm)
Cpd pd detc 100f
Vphm pd pdm 0
Iph pdm detc PWL(0 4n 18.00u 4n 18.01u 0 31.00u 0 31.01u 40p 44.00u 40p 44.01u 4n 182.00u 4n)

* start pulses (100 ns, sampled at the next clock edge)
Vstart start_s 0 PWL(0 0 18.020u 0 18.022u {dvdd} 18.120u {dvdd} 18.122u 0
+ 31.020u 0 31.022u {dvdd} 31.120u {dvdd} 31.122u 0
+ 44.020u 0 44.022u {dvdd} 44.120u {dvdd} 44.122u 0
+ 157.020u 0 157.022u {dvdd} 157.120u {dvdd} 157.122u 0)

.save v(out) v(vrefc) v(clk) v(rst_n) v(start) v(cal_done) v(cal_sat) v(cal_err) v(clamp) v(s2) v(s3)
+ v(half) i(vphm) i(vavdd)
.control
set wr_singlescale
set wr_vecnames
tran 2n 170.2u 0 5n
wrdata frame.txt v(clk) v(rst_n) v(start) v(cal_done) v(cal_sat) v(cal_err) v(clamp) v(s2) v(s3) v(half) v(out) v(vrefc) i(vphm) i(vavdd)
.endc
.end
