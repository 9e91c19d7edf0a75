* range -- the whole readout path at twelve charge levels up to 75 fC (R2)
*
* Whole channel with its logic from an AVDD ramp: dark calibration, then twelve frames, one photocurrent
* level each, 0 0.8 1.6 2.4 3.2 4.0 4.6 5.2 5.8 6.4 7.0 7.5 nA (denser near the top). At the frame's
* exposure tint = 100 (10 us) that is 0 to 75 fC, so that OUT passes dark + 1.6 V at every corner (at
* ss, MIM high, Cint ~69 fF). The photocurrent is held for the whole frame; the charge of each frame is
* measured from it over the integration window (clamp open to S3 open). Frames start every
* fper = (tint + 23) cycles from 18.02 us: one cycle more than the earliest the logic takes the next
* start (N + 22). Figures (arclume.measure.readout range): linear_range_v and inl_pct, and each
* frame's point. The x4 gain's range is read on the readout path alone (benches/range_x4.sp).

.include $ROOT/benches/common/fixture.spice
.include $ROOT/spice/arclume_channel.spice
.include $ROOT/spice/ctrl_io.spice
.include $ROOT/benches/common/inputs_static.spice

Xch avdd 0 dvdd 0 pd vpixc vcdsc vcds4c vbiasc vrefc vstepc ibias rst_pix sel clamp s1 s2 s3 latch
+ trim5 trim4 trim3 trim2 trim1 trim0 half g4 cmp_en cmp out arclume_channel

* the frames' period and the first frame's start (less 20 ns)
.param tf0=18u fper={(tint + 23) * 100n}

Cpd pd detc 100f
Vphm pd pdm 0
* photocurrent, stepped during each frame's pixel reset
Iph pdm detc PWL(0 0 {tf0} 0 {tf0+1*fper} 0n {tf0+1*fper+10n} 0.8n {tf0+2*fper} 0.8n 
+ {tf0+2*fper+10n} 1.6n {tf0+3*fper} 1.6n {tf0+3*fper+10n} 2.4n {tf0+4*fper} 2.4n 
+ {tf0+4*fper+10n} 3.2n {tf0+5*fper} 3.2n {tf0+5*fper+10n} 4.0n {tf0+6*fper} 4.0n 
+ {tf0+6*fper+10n} 4.6n {tf0+7*fper} 4.6n {tf0+7*fper+10n} 5.2n {tf0+8*fper} 5.2n 
+ {tf0+8*fper+10n} 5.8n {tf0+9*fper} 5.8n {tf0+9*fper+10n} 6.4n {tf0+10*fper} 6.4n 
+ {tf0+10*fper+10n} 7.0n {tf0+11*fper} 7.0n {tf0+11*fper+10n} 7.5n {tf0+13*fper} 7.5n)

* start pulses every fper from 18.02 us (the logic sees each at the next edge, 18.05 us + k fper)
Vstart start_s 0 PULSE(0 {dvdd} {tf0 + 20n} 2n 2n 96n {fper} 12)

.save v(out) v(vrefc) v(clk) v(rst_n) v(start) v(cal_done) v(clamp) v(s2) v(s3) v(half) i(vphm) i(vavdd)
.tran 2n {tf0 + 12*fper + 0.2u} 0 5n
.control
set wr_singlescale
set wr_vecnames
run
wrdata range.txt v(clk) v(rst_n) v(start) v(cal_done) v(clamp) v(s2) v(s3) v(half) v(out) v(vrefc) i(vphm) i(vavdd)
.endc
.end
