* frame -- the whole channel with its logic from an AVDD ramp: calibration, then frames
*
* A lit scene at power-up: the photodiode draws 4 nA through power-up and calibration, which the
* calibration must not take for offset. Then a dark frame, a 40 pA frame (0.4 fC, the weakest signal),
* a 4 nA frame (40 fC), 100 us of idle at 4 nA, and one more 4 nA frame, which must equal the first;
* then the exposure tint goes from 100 cycles to 25 (2.5 us) and a dark frame and a 4 nA frame follow,
* whose signal must be a quarter of the first 4 nA frame's.
* Frames start every 13 us from 18.02 us at tint 100 (OUT is valid 400 ns after S2 closes), and every
* 6 us at tint 25. Figures (arclume.measure.readout frame): signal_v, weak_signal_mv, dark_offset_mv,
* idle_frame_error_mv, exposure_error_pct, and the calibration's own with its flags (cal_flagged:
* cal_err or cal_sat up).

.include $ROOT/benches/common/fixture.spice
.include $ROOT/spice/arclume_channel.spice
.include $ROOT/spice/ctrl_io.spice

Xch avdd 0 dvdd 0 pd vpixc vcdsc vcds4c vbiasc vrefc vstepc ibias rst_pix sel clamp s1 s2 s3 latch
+ trim5 trim4 trim3 trim2 trim1 trim0 half g4 cmp_en cmp out arclume_channel

* photodiode: 100 fF to the detector common, photocurrent drawn out of PD (measured by Vphm)
Cpd pd detc 100f
Vphm pd pdm 0
Iph pdm detc PWL(0 4n 18.00u 4n 18.01u 0 31.00u 0 31.01u 40p 44.00u 40p 44.01u 4n 170.00u 4n 170.01u 0
+ 176.00u 0 176.01u 4n 190.00u 4n)

* start pulses (100 ns, sampled at the next clock edge)
Vstart start_s 0 PWL(0 0 18.020u 0 18.022u {dvdd} 18.120u {dvdd} 18.122u 0
+ 31.020u 0 31.022u {dvdd} 31.120u {dvdd} 31.122u 0
+ 44.020u 0 44.022u {dvdd} 44.120u {dvdd} 44.122u 0
+ 157.020u 0 157.022u {dvdd} 157.120u {dvdd} 157.122u 0
+ 170.020u 0 170.022u {dvdd} 170.120u {dvdd} 170.122u 0
+ 176.020u 0 176.022u {dvdd} 176.120u {dvdd} 176.122u 0)

* the logic's mode inputs: x2, no calibration on demand; tint 100 (1100100b), then 25 (0011001b) from
* 169.6 us, in the idle after the fourth frame (tint is taken as a frame starts)
Vcal cal_s 0 0
Vgain4 gain4_s 0 0
Vtint13 tint13_s 0 0
Vtint12 tint12_s 0 0
Vtint11 tint11_s 0 0
Vtint10 tint10_s 0 0
Vtint9 tint9_s 0 0
Vtint8 tint8_s 0 0
Vtint7 tint7_s 0 0
Vtint6 tint6_s 0 PWL(0 0 {tramp} {dvdd} 169.6u {dvdd} 169.602u 0)
Vtint5 tint5_s 0 PWL(0 0 {tramp} {dvdd} 169.6u {dvdd} 169.602u 0)
Vtint4 tint4_s 0 PWL(0 0 169.6u 0 169.602u {dvdd})
Vtint3 tint3_s 0 PWL(0 0 169.6u 0 169.602u {dvdd})
Vtint2 tint2_s 0 PWL(0 0 {tramp} {dvdd} 169.6u {dvdd} 169.602u 0)
Vtint1 tint1_s 0 0
Vtint0 tint0_s 0 PWL(0 0 169.6u 0 169.602u {dvdd})

.save v(out) v(vrefc) v(clk) v(rst_n) v(start) v(cal_done) v(cal_sat) v(cal_err) v(clamp) v(s2) v(s3)
+ v(half) v(cmp_en) i(vphm) i(vavdd)
.tran 2n 181.6u 0 5n
.control
set wr_singlescale
set wr_vecnames
run
wrdata frame.txt v(clk) v(rst_n) v(start) v(cal_done) v(cal_sat) v(cal_err) v(clamp) v(s2) v(s3) v(half) v(cmp_en) v(out) v(vrefc) i(vphm) i(vavdd)
.endc
.end
