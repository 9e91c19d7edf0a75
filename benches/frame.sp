* frame -- the whole channel with its logic from an AVDD ramp: calibration, then frames
*
* A lit scene at power-up: the photodiode draws 4 nA through power-up and calibration, which the
* calibration must not take for offset. Then a dark frame, a 40 pA frame (0.4 fC, the weakest signal),
* a 4 nA frame (40 fC), 100 us of idle at 4 nA, and one more 4 nA frame, which must equal the first.
* Frames start every 13 us from 16.02 us (a frame is 123 cycles; OUT is valid 400 ns after S2 closes).
* Figures (arclume.measure.readout frame): signal_v, weak_signal_mv, dark_offset_mv,
* idle_frame_error_mv, and the calibration's own.

.include $ROOT/benches/common/fixture.spice
.include $ROOT/spice/arclume_channel.spice
.include $ROOT/spice/ctrl_io.spice

Xch avdd 0 dvdd 0 pd vpixc vcdsc vbiasc vrefc vstepc ibias rst_pix sel clamp s1 s2 s3 latch
+ trim5 trim4 trim3 trim2 trim1 trim0 half cmp out arclume_channel

* photodiode: 100 fF to the detector common, photocurrent drawn out of PD (measured by Vphm)
Cpd pd detc 100f
Vphm pd pdm 0
Iph pdm detc PWL(0 4n 16.00u 4n 16.01u 0 29.00u 0 29.01u 40p 42.00u 40p 42.01u 4n 180u 4n)

* start pulses (100 ns, sampled at the next clock edge)
Vstart start_s 0 PWL(0 0 16.02u 0 16.022u {dvdd} 16.12u {dvdd} 16.122u 0
+ 29.02u 0 29.022u {dvdd} 29.12u {dvdd} 29.122u 0
+ 42.02u 0 42.022u {dvdd} 42.12u {dvdd} 42.122u 0
+ 155.02u 0 155.022u {dvdd} 155.12u {dvdd} 155.122u 0)

.save v(out) v(vrefc) v(clk) v(rst_n) v(start) v(cal_done) v(clamp) v(s2) v(s3) v(half) i(vphm) i(vavdd)
.control
set wr_singlescale
set wr_vecnames
tran 2n 168.2u 0 5n
wrdata frame.txt v(clk) v(rst_n) v(start) v(cal_done) v(clamp) v(s2) v(s3) v(half) v(out) v(vrefc) i(vphm) i(vavdd)
.endc
.end
