* long_frame -- a whole 1 ms frame: the readout's own dark signal at the longest exposure
*
* The whole channel with its logic from an AVDD ramp, as the frame bench, the photodiode dark (no
* photocurrent: what OUT gains is the readout's own leakage): calibration, a dark frame at tint 100
* (10 us), then a dark frame at tint 10000 (1 ms, the longest exposure). Run by `make long-frame`
* (benches/records.mk) at ff, where the junctions leak most; too long for CI (about 1 ms of the
* whole channel with its clock: ~45 min of one core). Figures (arclume.measure.readout long_frame):
* dark100_offset_mv and dark10000_offset_mv (each frame's OUT - VREF), dark_1ms_mv (their difference:
* the dark signal that 990 us more of exposure adds), exposure_us of the long frame.

.include $ROOT/benches/common/fixture.spice
.include $ROOT/spice/arclume_channel.spice
.include $ROOT/spice/ctrl_io.spice

Xch avdd 0 dvdd 0 pd vpixc vcdsc vcds4c vbiasc vrefc vstepc ibias rst_pix sel clamp s1 s2 s3 latch
+ trim5 trim4 trim3 trim2 trim1 trim0 half g4 cmp_en cmp out arclume_channel

* photodiode: 100 fF to the detector common, dark
Cpd pd detc 100f
Vphm pd pdm 0
Iph pdm detc 0

* start pulses (100 ns) at 18.02 us (tint 100) and 31.02 us (tint 10000)
Vstart start_s 0 PWL(0 0 18.020u 0 18.022u {dvdd} 18.120u {dvdd} 18.122u 0
+ 31.020u 0 31.022u {dvdd} 31.120u {dvdd} 31.122u 0)

* the logic's mode inputs: x2; tint 100 (00000001100100b), then 10000 (10011100010000b) from 30 us
Vcal cal_s 0 0
Vgain4 gain4_s 0 0
Vtint13 tint13_s 0 PWL(0 0 30u 0 30.002u {dvdd})
Vtint12 tint12_s 0 0
Vtint11 tint11_s 0 0
Vtint10 tint10_s 0 PWL(0 0 30u 0 30.002u {dvdd})
Vtint9 tint9_s 0 PWL(0 0 30u 0 30.002u {dvdd})
Vtint8 tint8_s 0 PWL(0 0 30u 0 30.002u {dvdd})
Vtint7 tint7_s 0 0
Vtint6 tint6_s 0 PWL(0 0 {tramp} {dvdd} 30u {dvdd} 30.002u 0)
Vtint5 tint5_s 0 PWL(0 0 {tramp} {dvdd} 30u {dvdd} 30.002u 0)
Vtint4 tint4_s 0 PWL(0 0 30u 0 30.002u {dvdd})
Vtint3 tint3_s 0 0
Vtint2 tint2_s 0 PWL(0 0 {tramp} {dvdd} 30u {dvdd} 30.002u 0)
Vtint1 tint1_s 0 0
Vtint0 tint0_s 0 0

* ngspice's default gmin (1e-12 S) across PD's junctions is a 2.6 pA leak at its bias, far above the
* kit's junction leakage even at 85 C: over 1 ms it alone moved OUT by ~75 mV at ff. As on the
* dark_leak bench, gmin is set low so that the kit's junction models carry the leakage
* (doc/notes/long-exposure-dark-signal.md).
.options gmin=1e-18
.save v(out) v(vrefc) v(clk) v(rst_n) v(start) v(cal_done) v(cal_sat) v(cal_err) v(clamp) v(s2) v(s3)
+ v(half) v(cmp_en) i(vphm)
.tran 2n 1033.6u 0 5n
.control
set wr_singlescale
set wr_vecnames
run
wrdata long_frame.txt v(clk) v(rst_n) v(start) v(cal_done) v(cal_sat) v(cal_err) v(clamp) v(s2) v(s3) v(half) v(cmp_en) v(out) v(vrefc) i(vphm)
.endc
.end
