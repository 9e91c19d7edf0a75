* pixel: one frame of the front end at the top of the range (75 fC), CTIA to node B
* Bias bank -> ctia_pixel -> column wire (4-section RC, 2 kohm / 2 pF) -> cds_clamp -> 1 pF load on B
* (the charge amplifier's C1; 2 pF, C1 with C1x, in x4). Photodiode: 100 fF to DETCOM and 7.5 nA pulled
* out of PD. Gain: .param gain4 (0: x2, default; 1: x4, signoff's --at gain4=1) sets G4 and G4_B: the
* clamp then takes VCDS4.
* Timing: reset 0-3 us (power-up and reset), clamp open at 4 us, sample at 14 us: 75 fC integrated.

.param avdd={vdd}
.param iph=7.5n gain4=0

* supplies
Vavdd AVDD 0 {avdd}
Vavss AVSS 0 0

* references through 100 ohm and a decoupling capacitor
Vpix vpix_s 0 0.45
Rpix vpix_s VPIX 100
Cpix VPIX 0 100p
Vcds vcds_s 0 1.125
Rcds vcds_s VCDS 100
Ccds VCDS 0 100p
Vcds4 vcds4_s 0 1.193
Rcds4 vcds4_s VCDS4 100
Ccds4 VCDS4 0 100p
Vdet vdet_s 0 1.0
Rdet vdet_s DETCOM 100
Cdet DETCOM 0 100p

* 5 uA bias current from a source with 20 Mohm output resistance
Ib AVDD IBIAS 5u
Rib AVDD IBIAS 20meg

* photodiode model: 100 fF, photocurrent pulled out of PD
Cpd PD DETCOM 100f
Iph PD DETCOM {iph}

* AVDD-level controls: PWL through 1 kohm with 2 ns edges, standing in for the level shifters' outputs
* reset closed 0-3 us; select on; clamp closed 0-4 us
Vrst rst_s 0 pwl(0 {avdd} 3u {avdd} 3.002u 0)
Rrst rst_s RST 1k
Vrstb rstb_s 0 pwl(0 0 3u 0 3.002u {avdd})
Rrstb rstb_s RST_B 1k
Vsel sel_s 0 {avdd}
Rsel sel_s SEL 1k
Vselb selb_s 0 0
Rselb selb_s SEL_B 1k
Vcl cl_s 0 pwl(0 {avdd} 4u {avdd} 4.002u 0)
Rcl cl_s CLAMP 1k
Vclb clb_s 0 pwl(0 0 4u 0 4.002u {avdd})
Rclb clb_s CLAMP_B 1k
* gain: static AVDD levels through 1 kohm
Vg4 g4_s 0 dc {gain4*avdd}
Rg4 g4_s G4 1k
Vg4b g4b_s 0 dc {(1 - gain4)*avdd}
Rg4b g4b_s G4_B 1k

Xbias IBIAS VBP VBN_COL VBN_OTA VBP_CMP AVDD AVSS bias
* the bias outputs' other loads: OTA tail (W=100 L=1) and comparator tail (W=20 L=1) are not in this bench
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
* the charge amplifier's C1 (1 pF MIM) on B; in x4 C1 with C1x, 2 pF (a MIM of sqrt(2) the side)
.param wc1={22.2*sqrt(1 + gain4)}
XC1 B AVSS sky130_fd_pr__cap_mim_m3_1 W={wc1} L={wc1} MF=1

.options method=gear
.tran 10n 14.2u

.meas tran reset_level_v find v(PD) at=2.9u
.meas tran cto_reset_v find v(xpix.CTO) at=3.9u
.meas tran col_dark_v find v(COL) at=3.9u
.meas tran cto_top_v find v(xpix.CTO) at=14u
* at the frame's instants after the reset's release at 3 us: the clamp's opening 0.7 us later
* (HOLD_CYCLES = 7) and S3's 10 us after it; the model takes its front end from these
.meas tran cto_clamp_v find v(xpix.CTO) at=3.7u
.meas tran col_clamp_v find v(COL) at=3.7u
.meas tran cto_s3_v find v(xpix.CTO) at=13.7u
.meas tran col_s3_v find v(COL) at=13.7u
.meas tran col_top_v find v(COL) at=14u
.meas tran b_dark_v find v(B) at=4.1u
.meas tran b_top_v find v(B) at=14u
.meas tran m2_headroom_v param='avdd - cto_top_v'
.meas tran cto_swing_v param='cto_top_v - cto_reset_v'
.meas tran b_swing_v param='b_top_v - b_dark_v'
.meas tran vbp_v find v(VBP) at=2.9u
.meas tran vbn_col_v find v(VBN_COL) at=2.9u
* the front end's AVDD current (bias bank, pixel, column sink) in reset, in uA
.meas tran iavdd_a find i(Vavdd) at=2.9u
.meas tran iavdd_ua param='-1e6 * iavdd_a'
.end
