* dark_leak: the readout's own dark signal over a long exposure, from its drift rate
*
* Device: bias bank -> ctia_pixel (photodiode open: no photocurrent) -> column wire (4-section RC,
* 2 kohm / 2 pF) -> cds_clamp -> charge_amp with trim_dac on SUM at code 32 (half unit at VSTEP); OUT
* loaded by the next stage (1 pF), 0.7 pF standing in for the comparator (its input awake; asleep, as
* in a frame, it is switched off OUT, which the charge amplifier drives) and 100 fF of wiring.
* Controls: AVDD-level sources through 1 kohm with 2 ns edges and 20 fF of wiring, standing in for the
* level shifters' outputs (their levels are the rails, which is what sets a switch's leakage).
*
* Run 1 (no clock): the reset state (pixel reset, clamp, S1 and S3 closed, S2 open) to 1 us; the pixel
* reset opens at 1 us and the clamp at 1.5 us (the rates are fitted from 20 us later, whatever the
* frame's hold); then the integrating state is held to 81.5 us. The CTIA output and node B drift with whatever leaks into PD and into B
* (switch and junction leakage, the anti-blooming device, the clamp's switch). arclume.measure.dark_leak
* fits both drift rates over 21.5 .. 81.5 us, 20 us after the clamp opened, when the opening
* transients have settled (dark.txt).
* Runs 2 and 3: the gain from B to OUT, as benches/noise.sp takes it: two short transfers (reset
* state; clamp opens at 0.2 us, S3 at 0.4, S1 at 0.5, S2 closes at 0.6 us, OUT read at 1.0 us) with
* VCDS 20 mV above and below its level; gain = difference of OUT over difference of B as S3 opens
* (dark_gain_p.txt, dark_gain_m.txt). The pixel stays in reset in these runs.
* Figures (arclume.measure.dark_leak): cto_rate_uv_per_us, b_rate_uv_per_us, gain_b_out and
* dark_1ms_mv = |B's rate| x 1 ms x gain, the dark signal a 1 ms exposure adds at OUT.

.param avdd={vdd}
.param vbias=1.30 vstep=0.193 vcds0=1.088 vcds40=1.193 dvcds=0 gain4=0
* run 1 (lrun = 1): pixel reset opens at trs, clamp at tcl, the rest held; runs 2 and 3 (lrun = 0):
* the pixel held in reset, the clamp opens at tcl2, S3 at ts3, S1 at ts1, S2 closes at ts2
.param lrun=1 trs=1u tcl=1.5u tcl2=0.2u ts3=0.4u ts1=0.5u ts2=0.6u tr=2n

Vavdd AVDD 0 {avdd}
Vavss AVSS 0 0

* references through 100 ohm and a decoupling capacitor
Vpix vpix_s 0 0.45
Rpix vpix_s VPIX 100
Cpix VPIX 0 100p
Vcds vcds_s 0 {vcds0 + dvcds}
Rcds vcds_s VCDS 100
Ccds VCDS 0 100p
Vcds4 vcds4_s 0 {vcds40 + dvcds}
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
Vvbias vbias_s 0 {vbias}
Rvbias vbias_s VBIAS 100
Cvbias VBIAS 0 100p
Vvstep vstep_s 0 {vstep}
Rvstep vstep_s VSTEP 100
Cvstep VSTEP 0 100p

* 5 uA bias current from a source with 20 Mohm output resistance
Ib AVDD IBIAS 5u
Rib AVDD IBIAS 20meg

* photodiode model, dark: 100 fF to the detector common, nothing drawn
Cpd PD DETCOM 100f

* controls (AVDD level through 1 kohm, 20 fF of wiring); 1 = closed. Run 1: reset opens at trs, the
* clamp at tcl. Runs 2, 3: reset stays closed; clamp at tcl2, S3 at ts3, S1 at ts1, S2 at ts2.
Vrst rst_s 0 PWL(0 {avdd} {trs} {avdd} {trs + tr} {(1 - lrun)*avdd})
Rrst rst_s RST 1k
Crst RST 0 20f
Vrstb rstb_s 0 PWL(0 0 {trs} 0 {trs + tr} {lrun*avdd})
Rrstb rstb_s RST_B 1k
Crstb RST_B 0 20f
Vcl cl_s 0 PWL(0 {avdd} {lrun*tcl + (1 - lrun)*tcl2} {avdd} {lrun*tcl + (1 - lrun)*tcl2 + tr} 0)
Rcl cl_s CLAMP 1k
Ccl CLAMP 0 20f
Vclb clb_s 0 PWL(0 0 {lrun*tcl + (1 - lrun)*tcl2} 0 {lrun*tcl + (1 - lrun)*tcl2 + tr} {avdd})
Rclb clb_s CLAMP_B 1k
Cclb CLAMP_B 0 20f
Vs3 s3_s 0 PWL(0 {avdd} {ts3} {avdd} {ts3 + tr} {lrun*avdd})
Rs3 s3_s S3 1k
Cs3 S3 0 20f
Vs3b s3b_s 0 PWL(0 0 {ts3} 0 {ts3 + tr} {(1 - lrun)*avdd})
Rs3b s3b_s S3_B 1k
Cs3b S3_B 0 20f
Vs1 s1_s 0 PWL(0 {avdd} {ts1} {avdd} {ts1 + tr} {lrun*avdd})
Rs1 s1_s S1 1k
Cs1 S1 0 20f
Vs1b s1b_s 0 PWL(0 0 {ts1} 0 {ts1 + tr} {(1 - lrun)*avdd})
Rs1b s1b_s S1_B 1k
Cs1b S1_B 0 20f
Vs2 s2_s 0 PWL(0 0 {ts2} 0 {ts2 + tr} {(1 - lrun)*avdd})
Rs2 s2_s S2 1k
Cs2 S2 0 20f
Vs2b s2b_s 0 PWL(0 {avdd} {ts2} {avdd} {ts2 + tr} {lrun*avdd})
Rs2b s2b_s S2_B 1k
Cs2b S2_B 0 20f
Vsel sel_s 0 {avdd}
Rsel sel_s SEL 1k
Vselb selb_s 0 0
Rselb selb_s SEL_B 1k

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

* ngspice puts gmin (1e-12 S by default) across every junction: on PD at 1.5 V that is a 1.5 pA leak,
* 20 times the junctions' own leakage at 85 C; the kit's junction models carry the leakage here.
.options method=gear gmin=1e-18
.control
set noaskquit
set wr_singlescale
set wr_vecnames
* run 1: the integrating state held
save v(xpix.cto) v(b) v(pd)
tran 5n 81.5u 0 20n
wrdata dark.txt v(xpix.cto) v(b) v(pd)
* runs 2 and 3: gain from B to OUT
alterparam lrun=0
alterparam dvcds=0.02
reset
save v(b) v(out)
tran 0.5n 1.0u 0 1n
meas tran b_p find v(b) at=0.39u
meas tran out_p find v(out) at=1.0u
print b_p out_p > dark_gain_p.txt
alterparam dvcds=-0.02
reset
save v(b) v(out)
tran 0.5n 1.0u 0 1n
meas tran b_m find v(b) at=0.39u
meas tran out_m find v(out) at=1.0u
print b_m out_m > dark_gain_m.txt
.endc
.end
