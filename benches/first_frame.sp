* first_frame -- settling of OUT in the first lit frame after the power-up calibration
*
* The whole channel with its logic, the comparator as the channel has it: asleep in the frame, after
* it has decided through the calibration with OUT near VREF. The first frame after a calibration is
* the first time OUT climbs far above that level, which the settle bench (charge amplifier alone)
* cannot show. The detector is lit at 4 nA through power-up and calibration, and at ilit from the
* first frame on: 6.15 nA steps OUT by about 1 V at ss, -40 C (the specification's settling case).

.include $ROOT/benches/common/fixture.spice
.include $ROOT/spice/arclume_channel.spice
.include $ROOT/spice/ctrl_io.spice
.include $ROOT/benches/common/inputs_static.spice

.param ilit=6.15n

Xch avdd 0 dvdd 0 pd vpixc vcdsc vcds4c vbiasc vrefc vstepc ibias rst_pix sel clamp s1 s2 s3 latch
+ trim5 trim4 trim3 trim2 trim1 trim0 half g4 cmp_en cmp out arclume_channel

* photodiode: 100 fF to the detector common, photocurrent drawn out of PD (measured by Vphm)
Cpd pd detc 100f
Vphm pd pdm 0
Iph pdm detc PWL(0 4n 18.00u 4n 18.01u {ilit})

* one start pulse (100 ns, sampled at the next clock edge): S2 closes at 29.50 us
Vstart start_s 0 PWL(0 0 18.020u 0 18.022u {dvdd} 18.120u {dvdd} 18.122u 0)

.save v(out) v(vrefc) v(clk) v(rst_n) v(cal_done) v(cal_sat) v(cal_err) v(clamp) v(s2) v(s3) v(half)
+ i(vphm)
.tran 2n 32.0u 0 5n
.control
set wr_singlescale
set wr_vecnames
run
wrdata first_frame.txt v(clk) v(rst_n) v(cal_done) v(cal_sat) v(cal_err) v(clamp) v(s2) v(s3) v(half) v(out) v(vrefc) i(vphm)
.endc
.end
