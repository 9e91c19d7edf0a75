* range -- the readout path's linear range: the channel at twelve charge levels, no logic (R2)
*
* Device: the channel top as every whole-channel bench takes it (spice/arclume_channel.spice:
* bias bank, ctia_pixel, column line, cds_clamp, charge_amp with trim_dac on SUM, the comparator with
* its down shifter, a level_shifter on every control, the top's estimated wire loads); OUT loaded by
* the next stage (1 pF). No logic: every control is a 1.8 V PULSE through a sky130_fd_sc_hd__buf_2 in
* the controller's frame order (HOLD = 7 cycles of clamp after the pixel reset opens, TINT cycles of
* exposure, then S3, S1 and S2; rtl/arclume_ctrl.sv), the trim code held at 32 (half unit at VSTEP),
* the comparator asleep (CMP_EN low, LATCH low) as it is in every frame. The linear range is read
* above the dark frame, so the trim code does not matter but for the dark level itself, which sits at
* the offset before trim (+8 to +30 mV): a slightly smaller span below OUT's top than after a
* calibration. The logic's own timing is the logic bench's; the whole channel with its logic reads the
* frame bench's signals (frame) and the calibrations (cal, modes). Without the logic's clock the
* deck takes a few minutes a corner, where the whole channel with its logic over the same frames took
* over 20 (doc/notes/range-bench-time.md).
*
* Modes: gain4 (0: x2, 1: x4; the x4 rows take gain4 = 1) and tint (cycles of exposure: 100, the
* specification's 10 us frame, for x2; 50 for x4, whose gain doubles the signal).
*
* Frames: one dark frame from the operating point (not read), then twelve photocurrents 0 0.8 1.6 2.4
* 3.2 4.0 4.6 5.2 5.8 6.4 7.0 7.5 nA (denser near the top): 0 to 75 fC at tint 100, which takes OUT
* past dark + 1.6 V at every corner in x2 (at ss, MIM high, Cint ~69 fF); 0 to 37.5 fC at tint 50 in
* x4. Each frame's charge is the photocurrent times its clamp-to-S3 interval. Figures
* (arclume.measure.range_path, from range.txt): linear_range_v and inl_pct (arclume.measure.linearity),
* and each frame's point.

.include $ROOT/spice/arclume_channel.spice

.param avdd={vdd}
.param hold=7 tint=100 idle=5 gain4=0
.param tck=100n tr=2n
.param tper={(5 + hold + tint + 3 + idle)*tck}
* the first frame starts at t0; frame k at t0 + k tper
.param t0=0.2u
.param nfr=13
.csparam tstop={t0 + nfr*tper}

Vavdd AVDD 0 {avdd}
Vdvdd DVDD 0 {dvdd}

* references through 100 ohm and a decoupling capacitor
Vpix vpix_s 0 0.45
Rpix vpix_s VPIX 100
Cpix VPIX 0 100p
Vcds vcds_s 0 1.088
Rcds vcds_s VCDS 100
Ccds VCDS 0 100p
Vcds4 vcds4_s 0 1.193
Rcds4 vcds4_s VCDS4 100
Ccds4 VCDS4 0 100p
Vref vref_s 0 0.90
Rref vref_s VREF 100
Cref VREF 0 100p
Vdet vdet_s 0 1.0
Rdet vdet_s DETCOM 100
Cdet DETCOM 0 100p
Vvbias vbias_s 0 1.30
Rvbias vbias_s VBIAS 100
Cvbias VBIAS 0 100p
Vvstep vstep_s 0 0.193
Rvstep vstep_s VSTEP 100
Cvstep VSTEP 0 100p

* 5 uA bias current from a source with 20 Mohm output resistance
Ib AVDD IBIAS 5u
Rib AVDD IBIAS 20meg

* photodiode model: 100 fF, photocurrent drawn out of PD; frame k's light is on from the last idle
* cycle before it to the last idle cycle of it (frames 0 and 1 dark, frame 2 at 0.8 nA, ...)
Cpd PD DETCOM 100f
Vphm PD pdm 0
.param tl={t0 - tck}
Iph pdm DETCOM PWL(0 0
+ {tl + 2*tper} 0n {tl + 2*tper + tr} 0.8n
+ {tl + 3*tper} 0.8n {tl + 3*tper + tr} 1.6n
+ {tl + 4*tper} 1.6n {tl + 4*tper + tr} 2.4n
+ {tl + 5*tper} 2.4n {tl + 5*tper + tr} 3.2n
+ {tl + 6*tper} 3.2n {tl + 6*tper + tr} 4.0n
+ {tl + 7*tper} 4.0n {tl + 7*tper + tr} 4.6n
+ {tl + 8*tper} 4.6n {tl + 8*tper + tr} 5.2n
+ {tl + 9*tper} 5.2n {tl + 9*tper + tr} 5.8n
+ {tl + 10*tper} 5.8n {tl + 10*tper + tr} 6.4n
+ {tl + 11*tper} 6.4n {tl + 11*tper + tr} 7.0n
+ {tl + 12*tper} 7.0n {tl + 12*tper + tr} 7.5n
+ {tl + 13*tper} 7.5n)

* 1.8 V commands, one pulse a frame (high = closed), as the controller's flip-flops give them
Vrst_l rst_l 0 PULSE({dvdd} 0 {t0 + 5*tck} {tr} {tr} {(hold + tint + 3)*tck - tr} {tper})
Vcl_l cl_l 0 PULSE({dvdd} 0 {t0 + (5 + hold)*tck} {tr} {tr} {(tint + 3)*tck - tr} {tper})
Vs3_l s3_l 0 PULSE(0 {dvdd} {t0} {tr} {tr} {(5 + hold + tint)*tck - tr} {tper})
Vs1_l s1_l 0 PULSE(0 {dvdd} {t0} {tr} {tr} {(6 + hold + tint)*tck - tr} {tper})
Vs2_l s2_l 0 PULSE({dvdd} 0 {t0} {tr} {tr} {(7 + hold + tint)*tck - tr} {tper})
Vsel_l sel_l 0 {dvdd}
Xb_rst rst_l 0 0 DVDD DVDD RST_PIX sky130_fd_sc_hd__buf_2
Xb_cl cl_l 0 0 DVDD DVDD CLAMP sky130_fd_sc_hd__buf_2
Xb_s1 s1_l 0 0 DVDD DVDD S1 sky130_fd_sc_hd__buf_2
Xb_s2 s2_l 0 0 DVDD DVDD S2 sky130_fd_sc_hd__buf_2
Xb_s3 s3_l 0 0 DVDD DVDD S3 sky130_fd_sc_hd__buf_2
Xb_sel sel_l 0 0 DVDD DVDD SEL sky130_fd_sc_hd__buf_2

* static 1.8 V controls through 1 kohm: trim code 32 (TRIM5 and HALF high), LATCH and CMP_EN low,
* G4 from .param gain4 (0: x2, 1: x4)
Vthi thi_s 0 {dvdd}
Rthi thi_s THI 1k
Vtlo tlo_s 0 0
Rtlo tlo_s TLO 1k
Vg4 g4_s 0 {gain4*dvdd}
Rg4 g4_s G4 1k

Xch AVDD 0 DVDD 0 PD VPIX VCDS VCDS4 VBIAS VREF VSTEP IBIAS RST_PIX SEL CLAMP S1 S2 S3
+ TLO THI TLO TLO TLO TLO TLO THI G4 TLO CMP OUT arclume_channel
Cnext OUT 0 1p

.options method=gear
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(out) v(pd) v(s2_l) v(s3_l) v(cl_l) i(vphm)
tran 2n $&tstop 0 5n
wrdata range.txt v(out) v(pd) v(s2_l) v(s3_l) v(cl_l) i(vphm)
.endc
.end
