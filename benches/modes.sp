* modes -- the x4 gain through a calibration on demand, and the x4/x2 gain ratio, on the whole channel
*
* The whole channel with its logic from an AVDD ramp, as the frame bench. The logic's mode inputs move
* as a camera would move them:
*   power-up in x2 (gain4 low), calibration dark; two x2 frames at tint 25 (2.5 us): dark, then 4 nA;
*   gain4 raised at 30.0 us (cal_done falls), a cal pulse at 30.12 us: the calibration on demand runs
*   in x4 with the detector lit at 4 nA (the pixel stays in reset through it);
*   three x4 frames: dark at tint 100, 4 nA at tint 25, 40 pA (0.4 fC) at tint 100.
* Figures (arclume.measure.readout modes): gain_ratio (the x4 signal of 10 fC over the x2 one, each over
* its own gain's dark frame), dark4_offset_mv (the x4 dark frame against VREF), cal4_flagged (cal_err
* or cal_sat after the calibration on demand), weak4_signal_mv (the 0.4 fC signal in x4) and
* weak4_per_ratio_mv (that signal over the measured ratio: the specification's 8..16.6 mV window
* applies to it), cal4_cycles.

.include $ROOT/benches/common/fixture.spice
.include $ROOT/spice/arclume_channel.spice
.include $ROOT/spice/ctrl_io.spice

Xch avdd 0 dvdd 0 pd vpixc vcdsc vcds4c vbiasc vrefc vstepc ibias rst_pix sel clamp s1 s2 s3 latch
+ trim5 trim4 trim3 trim2 trim1 trim0 half g4 cmp_en cmp out arclume_channel

* photodiode: 100 fF to the detector common; dark through power-up and the first frame, 4 nA from the
* second frame through the calibration on demand, dark for the x4 dark frame, 4 nA, then 40 pA
Cpd pd detc 100f
Vphm pd pdm 0
Iph pdm detc PWL(0 0 24.00u 0 24.01u 4n 37.00u 4n 37.01u 0 50.00u 0 50.01u 4n 56.00u 4n 56.01u 40p
+ 70.00u 40p)

* start pulses (100 ns): x2 frames at 18.02 and 24.02 us, x4 frames at 37.02, 50.02 and 56.02 us
Vstart start_s 0 PWL(0 0 18.020u 0 18.022u {dvdd} 18.120u {dvdd} 18.122u 0
+ 24.020u 0 24.022u {dvdd} 24.120u {dvdd} 24.122u 0
+ 37.020u 0 37.022u {dvdd} 37.120u {dvdd} 37.122u 0
+ 50.020u 0 50.022u {dvdd} 50.120u {dvdd} 50.122u 0
+ 56.020u 0 56.022u {dvdd} 56.120u {dvdd} 56.122u 0)

* gain4 up at 30.0 us, a 200 ns cal pulse at 30.12 us
Vgain4 gain4_s 0 PWL(0 0 30.0u 0 30.002u {dvdd})
Vcal cal_s 0 PWL(0 0 30.12u 0 30.122u {dvdd} 30.32u {dvdd} 30.322u 0)

* tint: 25 (0011001b) for the x2 frames, 100 (1100100b) from 31 us, 25 from 49 us, 100 from 55 us;
* tint is taken as a frame starts
Vtint13 tint13_s 0 0
Vtint12 tint12_s 0 0
Vtint11 tint11_s 0 0
Vtint10 tint10_s 0 0
Vtint9 tint9_s 0 0
Vtint8 tint8_s 0 0
Vtint7 tint7_s 0 0
Vtint6 tint6_s 0 PWL(0 0 31u 0 31.002u {dvdd} 49u {dvdd} 49.002u 0 55u 0 55.002u {dvdd})
Vtint5 tint5_s 0 PWL(0 0 31u 0 31.002u {dvdd} 49u {dvdd} 49.002u 0 55u 0 55.002u {dvdd})
Vtint4 tint4_s 0 PWL(0 0 {tramp} {dvdd} 31u {dvdd} 31.002u 0 49u 0 49.002u {dvdd} 55u {dvdd} 55.002u 0)
Vtint3 tint3_s 0 PWL(0 0 {tramp} {dvdd} 31u {dvdd} 31.002u 0 49u 0 49.002u {dvdd} 55u {dvdd} 55.002u 0)
Vtint2 tint2_s 0 PWL(0 0 31u 0 31.002u {dvdd} 49u {dvdd} 49.002u 0 55u 0 55.002u {dvdd})
Vtint1 tint1_s 0 0
Vtint0 tint0_s 0 PWL(0 0 {tramp} {dvdd} 31u {dvdd} 31.002u 0 49u 0 49.002u {dvdd} 55u {dvdd} 55.002u 0)

* Finer steps while the calibration on demand's comparator decides (the fixture's latch_steps): the
* cal pulse at 30.12 us is taken through the logic's synchroniser, and that calibration's cycle 0 is
* the clock edge at 30.4 us (its half unit drops at cycle 24, 32.8 us).
Xfine2 0 latch_steps e0=30.4u

.save v(out) v(vrefc) v(clk) v(rst_n) v(start) v(cal_done) v(cal_sat) v(cal_err) v(clamp) v(s2) v(s3)
+ v(half) v(cmp_en) v(g4) i(vphm)
.tran 2n 69.2u 0 5n
.control
set wr_singlescale
set wr_vecnames
run
wrdata modes.txt v(clk) v(rst_n) v(start) v(cal_done) v(cal_sat) v(cal_err) v(clamp) v(s2) v(s3) v(half) v(cmp_en) v(g4) v(out) v(vrefc) i(vphm)
.endc
.end
