* range_x4 -- the x4 gain's linear range: the readout path at twelve charge levels, no logic
*
* Device: as the glint bench (benches/glint.sp): bias bank -> ctia_pixel -> column wire (4-section RC,
* 2 kohm / 2 pF) -> cds_clamp -> charge_amp with trim_dac on SUM at code 32; OUT loaded by the next
* stage (1 pF), the comparator's input (0.7 pF as a capacitor) and 100 fF of wiring; every switch
* from a 1.8 V PULSE through a sky130_fd_sc_hd__buf_2 and the level_shifter, in the controller's frame
* order (HOLD = 7, TINT = 50 cycles). The gain is x4 (G4 high: the second C1 bank, CL out, VCDS4).
* The readout is the whole channel's but for the comparator and the logic, which set no level on the
* way to OUT: the linear range is read above the dark frame, so the trim code does not matter; the
* whole channel with its logic reads the x2 range (benches/range.sp) and the x4 calibrations (cal,
* modes).
*
* Frames: one dark frame from the operating point (not read), then the range bench's twelve
* photocurrents 0 0.8 1.6 2.4 3.2 4.0 4.6 5.2 5.8 6.4 7.0 7.5 nA for 5 us: 0 to 37.5 fC, which takes
* OUT past dark + 1.5 V at every corner in x4. Each frame's charge is the photocurrent times its
* clamp-to-S3 interval. Figures (arclume.measure.range_x4, from range_x4.txt): linear_range_v and
* inl_pct as the range bench's (arclume.measure.linearity), and each frame's point.

.param avdd={vdd}
.param hold=7 tint=50 idle=5 gain4=1
.param tck=100n tr=2n
.param tper={(5 + hold + tint + 3 + idle)*tck}
* the first frame starts at t0; frame k at t0 + k tper
.param t0=0.2u
.param nfr=13
.csparam tstop={t0 + nfr*tper}

Vavdd AVDD 0 {avdd}
Vavss AVSS 0 0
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
* the gain: .param gain4 (0: x2, 1: x4); G4 and G4_B static at AVDD level through 1 kohm
Vg4 g4_s 0 {gain4*avdd}
Rg4 g4_s G4 1k
Vg4b g4b_s 0 {(1 - gain4)*avdd}
Rg4b g4b_s G4_B 1k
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
Xb_rst rst_l 0 0 DVDD DVDD rst_d sky130_fd_sc_hd__buf_2
Xb_cl cl_l 0 0 DVDD DVDD cl_d sky130_fd_sc_hd__buf_2
Xb_s1 s1_l 0 0 DVDD DVDD s1_d sky130_fd_sc_hd__buf_2
Xb_s2 s2_l 0 0 DVDD DVDD s2_d sky130_fd_sc_hd__buf_2
Xb_s3 s3_l 0 0 DVDD DVDD s3_d sky130_fd_sc_hd__buf_2
Xb_sel sel_l 0 0 DVDD DVDD sel_d sky130_fd_sc_hd__buf_2
Xls_rst rst_d RST RST_B DVDD 0 AVDD AVSS level_shifter
Xls_cl cl_d CLAMP CLAMP_B DVDD 0 AVDD AVSS level_shifter
Xls_s1 s1_d S1 S1_B DVDD 0 AVDD AVSS level_shifter
Xls_s2 s2_d S2 S2_B DVDD 0 AVDD AVSS level_shifter
Xls_s3 s3_d S3 S3_B DVDD 0 AVDD AVSS level_shifter
Xls_sel sel_d SEL SEL_B DVDD 0 AVDD AVSS level_shifter
Cw_rst RST 0 20f
Cw_rstb RST_B 0 20f
Cw_cl CLAMP 0 20f
Cw_clb CLAMP_B 0 20f
Cw_s1 S1 0 20f
Cw_s1b S1_B 0 20f
Cw_s2 S2 0 20f
Cw_s2b S2_B 0 20f
Cw_s3 S3 0 20f
Cw_s3b S3_B 0 20f
Cw_sel SEL 0 20f
Cw_selb SEL_B 0 20f

* trim code 32: T5 = 1, T4..T0 = 0, H = 1 (static, through 1 kohm)
Vthi thi_s 0 {avdd}
Rthi thi_s THI 1k
Vtlo tlo_s 0 0
Rtlo tlo_s TLO 1k

Xbias IBIAS VBP VBN_COL VBN_OTA VBP_CMP AVDD AVSS bias
Xpix PD COLP VPIX VBP RST RST_B SEL SEL_B AVDD AVSS ctia_pixel

* column wire: 2 kohm, 2 pF in four sections (estimated metal load)
Rw1 COLP cw1 500
Cw1 cw1 0 0.5p
Rw2 cw1 cw2 500
Cw2 cw2 0 0.5p
Rw3 cw2 cw3 500
Cw3 cw3 0 0.5p
Rw4 cw3 COL 500
Cw4 COL 0 0.5p

Xcds COL B VCDS VCDS4 CLAMP CLAMP_B G4 G4_B VBN_COL AVDD AVSS cds_clamp
Cw_b B 0 20f
Xamp B SUM OUT VBIAS VBN_OTA S1 S1_B S2 S2_B S3 S3_B G4 G4_B AVDD AVSS charge_amp
Xdac SUM VSTEP TLO THI TLO THI TLO THI TLO THI TLO THI THI TLO THI TLO AVDD AVSS trim_dac
Cw_sum SUM 0 10f
Cnext OUT 0 1p
Ccmp OUT 0 0.7p
Cw_out OUT 0 100f

.options method=gear
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(out) v(pd) v(xpix.cto) v(b) v(s2_l) v(s3_l) v(cl_l) i(vphm)
tran 2n $&tstop 0 5n
wrdata range_x4.txt v(out) v(pd) v(xpix.cto) v(b) v(s2_l) v(s3_l) v(cl_l) i(vphm)
.endc
.end
