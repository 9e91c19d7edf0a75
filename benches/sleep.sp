* sleep -- OUT's step as the comparator falls asleep after a calibration
*
* The readout from the clamp to the comparator (arclume_readout: clamp, charge amplifier, trim DAC,
* comparator and their level shifters) with the bias bank, the column driven by the cal bench's
* stand-in for a pixel in reset (1.1 V through 5 kohm and the column line). The logic's controls come
* from 1.8 V sources with 2 ns edges through a sky130_fd_sc_hd__buf_2 each, as the logic's output cells
* drive them, in the order a calibration ends: the amplifier is reset with the clamp closed, the clamp,
* S3 and S1 open, S2 closes at code 32 (the half unit at rest) and holds OUT as it does in idle, the
* comparator (awake) latches twice; then cmp_en falls and the preamplifier's tail is cut while S2 goes
* on holding OUT. The supplies and references start settled (the operating point at t = 0).
* Figures: out_before_v (OUT 10 ns before cmp_en falls), sleep_step_mv (OUT 10 us after cmp_en falls
* against out_before_v, absolute: the step once the preamplifier's input pair has let go of OUT),
* sleep_kick_mv (the span of OUT over those 10 us), out_400ns_mv (OUT 400 ns after cmp_en falls against
* out_before_v, signed),
* iavdd_awake_ua and iavdd_asleep_ua (AVDD current before and after, averaged over 0.5 us), and
* pretrim_mv (OUT - VREF 0.69 us after S2 closed at code 32, before the first latch: the readout's
* offset before trim, which the model bench takes for the real-number model).

.include $ROOT/spice/arclume_channel.spice

.param vref=0.9 vbias=1.30 vcds=1.088 vcds4=1.193 vstep=0.193
.param tcl=1.0u ts3=1.1u ts1=1.2u ts2=1.3u tl1=2.0u tl2=2.5u tsl=3.0u tr=2n
* the gain (0: x2, 1: x4; a row's at or the model bench sets it)
.param gain4=0

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* references, each from 100 ohm with 100 pF of decoupling at the channel's pin
Vvcds vcds_s 0 {vcds}
Rvcds vcds_s vcdsc 100
Cvcds vcdsc 0 100p
Vvcds4 vcds4_s 0 {vcds4}
Rvcds4 vcds4_s vcds4c 100
Cvcds4 vcds4c 0 100p
Vvbias vbias_s 0 {vbias}
Rvbias vbias_s vbiasc 100
Cvbias vbiasc 0 100p
Vvref vref_s 0 {vref}
Rvref vref_s vrefc 100
Cvref vrefc 0 100p
Vvstep vstep_s 0 {vstep}
Rvstep vstep_s vstepc 100
Cvstep vstepc 0 100p

* bias current: 5 uA into IBIAS, 100 Mohm output resistance
Iibias avdd ibias 5u
Ribias avdd ibias 100Meg
Xbias ibias vbp vbn_col vbn_ota vbp_cmp avdd 0 bias

* pixel stand-in and column line
Vpixsf sf_s 0 1.1
Rpixsf sf_s colp 5k
Rcol1 colp col1 500
Ccol1 col1 0 0.5p
Rcol2 col1 col2 500
Ccol2 col2 0 0.5p
Rcol3 col2 col3 500
Ccol3 col3 0 0.5p
Rcol4 col3 col 500
Ccol4 col 0 0.5p

* the logic's controls (1.8 V, 2 ns edges) through its output cells
Vclamp clamp_l 0 PWL(0 {dvdd} {tcl} {dvdd} {tcl + tr} 0)
Vs3 s3_l 0 PWL(0 {dvdd} {ts3} {dvdd} {ts3 + tr} 0)
Vs1 s1_l 0 PWL(0 {dvdd} {ts1} {dvdd} {ts1 + tr} 0)
Vs2 s2_l 0 PWL(0 0 {ts2} 0 {ts2 + tr} {dvdd})
Vlatch latch_l 0 PWL(0 0 {tl1} 0 {tl1 + tr} {dvdd} {tl1 + 100n} {dvdd} {tl1 + 100n + tr} 0
+ {tl2} 0 {tl2 + tr} {dvdd} {tl2 + 100n} {dvdd} {tl2 + 100n + tr} 0)
Vcen cen_l 0 PWL(0 {dvdd} {tsl} {dvdd} {tsl + tr} 0)
Vlow low_l 0 0
Vhigh high_l 0 {dvdd}
Vg4l g4_l 0 {gain4*dvdd}
Xbcl clamp_l 0 0 dvdd dvdd clamp sky130_fd_sc_hd__buf_2
Xbs3 s3_l 0 0 dvdd dvdd s3 sky130_fd_sc_hd__buf_2
Xbs1 s1_l 0 0 dvdd dvdd s1 sky130_fd_sc_hd__buf_2
Xbs2 s2_l 0 0 dvdd dvdd s2 sky130_fd_sc_hd__buf_2
Xbla latch_l 0 0 dvdd dvdd latch sky130_fd_sc_hd__buf_2
Xbce cen_l 0 0 dvdd dvdd cmp_en sky130_fd_sc_hd__buf_2
Xblo low_l 0 0 dvdd dvdd lo sky130_fd_sc_hd__buf_2
Xbhi high_l 0 0 dvdd dvdd hi sky130_fd_sc_hd__buf_2
Xbg4 g4_l 0 0 dvdd dvdd g4 sky130_fd_sc_hd__buf_2

* code 32 with the half unit at rest (trim5 and half high), the gain from gain4
Xro avdd 0 dvdd 0 col vcdsc vcds4c vbiasc vrefc vstepc vbn_col vbn_ota vbp_cmp
+ clamp s1 s2 s3 latch hi lo lo lo lo lo hi g4 cmp_en cmp out arclume_readout

* next stage on OUT
Cnext out 0 1p

.control
set num_threads=1
save v(out) v(vrefc) i(vavdd) v(cmp_en)
* timings as the .param line: cmp_en falls at tsl = 3.0 us
tran 1n 13.2u 0 5n
meas tran out_pretrim_v find v(out) at=1.99u
meas tran vref_v find v(vrefc) at=1.99u
meas tran out_before_v find v(out) at=2.99u
meas tran out_400n_v find v(out) at=3.4u
meas tran out_after_v find v(out) at=13.0u
meas tran out_max_v max v(out) from=3.0u to=13.0u
meas tran out_min_v min v(out) from=3.0u to=13.0u
meas tran i_awake avg i(vavdd) from=2.5u to=2.99u
meas tran i_asleep avg i(vavdd) from=12.5u to=13.0u
let sleep_step_mv = abs(out_after_v - out_before_v) * 1e3
let sleep_kick_mv = (out_max_v - out_min_v) * 1e3
let out_400ns_mv = (out_400n_v - out_before_v) * 1e3
let pretrim_mv = (out_pretrim_v - vref_v) * 1e3
let iavdd_awake_ua = abs(i_awake) * 1e6
let iavdd_asleep_ua = abs(i_asleep) * 1e6
print out_before_v pretrim_mv sleep_step_mv sleep_kick_mv out_400ns_mv iavdd_awake_ua iavdd_asleep_ua
set wr_singlescale
set wr_vecnames
wrdata sleep.txt v(out) v(cmp_en)
.endc
.end
