* glint: overexposure -- frames lit from 4 nA to 1 uA, the channel without its logic
*
* Device: the channel top as every whole-channel bench takes it (spice/arclume_channel.spice: bias
* bank, ctia_pixel, column line, cds_clamp, charge_amp with trim_dac on SUM, the comparator with its
* down shifter, a level_shifter on every control, the top's estimated wire loads); OUT loaded by the
* next stage (1 pF). The trim code is held at 32 (half unit at VSTEP), the comparator asleep (CMP_EN
* and LATCH low) as in every frame, G4 from .param gain4. Controls: 1.8 V edges (2 ns) into a
* sky130_fd_sc_hd__buf_2 on DVDD, as the logic's output cells give them. No logic: each control is a
* PULSE with the frame's period, in the frame's order of arclume_ctrl (cycle = 100 ns; frame cycle 0
* is the start):
*   0 .. 4                reset state: pixel reset and clamp closed, S1 and S3 closed, S2 open
*   5                     pixel reset opens; the clamp holds HOLD cycles more
*   5 + HOLD              clamp opens: integration of TINT cycles
*   5 + HOLD + TINT       S3 opens; one cycle later S1 opens; one more, S2 closes
*   ... + 3               idle: pixel reset and clamp closed, S2 holding OUT; OUT read 0.4 us after S2
* The idle lasts IDLE cycles; the light changes in its last cycle (the pixel is then in reset, as it
* is in a camera's idle), so each frame sees one photocurrent from its start to its end.
*
* Frames: a dark frame that brings the circuit from its operating point into the frame's cycle (not
* read), a dark frame, 4 nA (the reference: 4 nA for TINT = 25 cycles is 10 fC, well inside the
* linear range), the glint levels 10, 20, 40, 100, 200, 400, 700 nA and 1 uA, then a dark frame
* straight after the brightest. The photocurrent is drawn out of PD (metered by Vphm) into the
* detector common through a 100 fF photodiode model.
*
* Figures (arclume.measure.glint, from glint.txt): glint_margin_mv, the worst of OUT(I) - OUT(4 nA)
* over the glint levels (OUT above the dark frame; must be >= 0), pd_min_v (PD's lowest over the
* record), lag_mv (the dark frame after the brightest glint against the dark frame before the light),
* and each frame's OUT above dark.

.include $ROOT/spice/arclume_channel.spice

.param avdd={vdd}
.param hold=7 tint=25 idle=5 gain4=0
.param tck=100n tr=2n
.param tper={(5 + hold + tint + 3 + idle)*tck}
* the first frame starts at t0; frame k at t0 + k tper
.param t0=0.2u
.param nfr=12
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
* cycle before it to the last idle cycle of it
Cpd PD DETCOM 100f
Vphm PD pdm 0
.param tl={t0 - tck}
Iph pdm DETCOM PWL(0 0
+ {tl + 2*tper} 0 {tl + 2*tper + tr} 4n
+ {tl + 3*tper} 4n {tl + 3*tper + tr} 10n
+ {tl + 4*tper} 10n {tl + 4*tper + tr} 20n
+ {tl + 5*tper} 20n {tl + 5*tper + tr} 40n
+ {tl + 6*tper} 40n {tl + 6*tper + tr} 100n
+ {tl + 7*tper} 100n {tl + 7*tper + tr} 200n
+ {tl + 8*tper} 200n {tl + 8*tper + tr} 400n
+ {tl + 9*tper} 400n {tl + 9*tper + tr} 700n
+ {tl + 10*tper} 700n {tl + 10*tper + tr} 1u
+ {tl + 11*tper} 1u {tl + 11*tper + tr} 0)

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
wrdata glint.txt v(out) v(pd) v(s2_l) v(s3_l) v(cl_l) i(vphm)
.endc
.end
