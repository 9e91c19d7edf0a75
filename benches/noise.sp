* noise: output-referred read noise after CDS, rms (an estimate from .noise, .ac, transients and kT/C)
*
* ngspice has no periodic noise analysis, so the read noise of the clocked channel is assembled from
* pieces, each referred to OUT by arclume.measure.noise (architecture, read-noise table, Method R5).
* Every figure of this deck is an estimate; what is simulated and what is analytic is said below.
*
* Gain: .param gain4 (0: x2, default; 1: x4, signoff's --at gain4=1) sets G4 and G4_B of both clamps and
* of the charge amplifier (static AVDD levels through 1 kohm): the clamps take VCDS4, C1x joins C1 and CL
* is switched out; every figure below then comes from the x4 circuit, its gain from its own transients.
*
* Three parts of one circuit, sharing the supplies, the references and the bias bank:
*  F  the front end: bias -> ctia_pixel -> column wire -> cds_clamp -> B.
*  A  the real charge-amplifier path: a second ctia_pixel (held in reset: its follower drives the
*     column) -> column wire -> cds_clamp -> charge_amp (ota, C1, C2, S1-S3) with trim_dac on SUM at
*     code 32, OUT loaded by the comparator cell itself (asleep, as in a frame), 1 pF of next stage and
*     100 fF of wiring.
*  O  one more ota, alone, both inputs on VBIAS, its output held through 100 ohm (noiseless) at the
*     level OUT has in a phase: its short-circuit output noise current, from .noise.
*
* Runs (sparse solver for every .noise: KLU breaks .noise; one thread):
*  1. F, .noise with every switch open (pixel reset open, clamp open, select on) at node B, one
*     spectrum per device (noise_fe.raw). In the integrate phase S1 is closed and C1 ties B to SUM, a
*     virtual ground inside the reset loop's ~30 MHz; with S1 open, four MIM units equal to C1's (to
*     AVSS) stand in as that capacitive network, and are only in part F. The post script groups the
*     devices into terms and applies the CDS difference of two samples 10 us apart. In x4 four more
*     units (C1x's) join them through 1 ohm (1 Tohm in x2), noiseless.
*  2. F, the capacitance the clamp leaves on B (AC current at 100 kHz), for the clamp's kT/C; and the
*     replica MIM units of C1 (with C1x's four in x4), C2, a trim unit, the half unit and CL, measured
*     the same way, for the switches' kT/C (noise_cap.txt, with g4 = 0 or 1).
*  3. O, .noise and the output impedance at OUT = 1.30 V (reset) and 0.90 V (dark, amplify):
*     i_n = onoise / |Z_o| (noise_ota_rst.raw, noise_ota_amp.raw, noise_zo_rst.txt, noise_zo_amp.txt).
*     Its devices and the bias bank's are kept; the bench copies' are not.
*  4. A, .ac in the reset phase at the moment S3 opens (clamp open, S1 and S3 closed, S2 open), 1 A
*     into OUT: Z_rs = v(SUM) / 1 A and Z_ro = v(OUT) / 1 A (the difference is the voltage across S3,
*     which C2 holds; noise_zrs.txt). An .ac is linear and has no trouble with closed switches.
*  5. A, .ac in the amplify phase (S1, S3 open, S2 closed, OUT at the dark level 0.9 V): Z_a =
*     v(OUT) / 1 A. SUM has no DC path there: 1 Gohm (noiseless) from OUT to SUM, standing for the
*     switches' leakage, and 0.4 nA into SUM set the operating point (noise_za.txt). The leak turns
*     Z_a towards Z_rs below ~1 kHz, which the 0.4 us transfer never sees: the post script uses
*     Z_rs/beta below 10 kHz. The on-conductances of S2 and of the trim switches that hold the plates are
*     taken from this operating point (noise_gds.txt), as are those of the mode switches that a frame
*     holds closed: MCL (CL's plate to AVSS, x2) and MG2 (C1x to c1l, x4).
*  6. A, two transients of reset -> clamp open -> S3 open -> S1 open -> S2 closed -> read 400 ns
*     later, with VCDS 20 mV above and below its level: the gain from B to OUT is the difference of
*     OUT over the difference of B as S3 opens (noise_gain_p.txt, noise_gain_m.txt). Injection
*     cancels in the difference.
*  7. F, .ac in the integrate phase, 1 A into PD: v(PD), v(CTO), v(B) per A (noise_ctia.txt). The post
*     script takes the CTIA's feedback capacitance C_fb (10 kHz), PD's capacitance C_tot with CTO an
*     AC ground (10 MHz), the loop's time constant tau (where the transimpedance falls 3 dB below
*     1/(j w C_fb)) and the gain from CTO to B (100 kHz).
*  8. F, .noise at PD with the pixel in reset (noise_rst.raw): what the reset's release freezes on PD
*     besides the reset switch's own kT/C. The frame's clamp opens 0.5 us after the release (5
*     cycles), before the CTIA has settled that step; the post script keeps exp(-0.5 us / tau) of it
*     (the reset-release residue).
* The OTA's noise then reaches OUT twice (post script): frozen on SUM and C2 when S3 opens,
* i_n (Z_rs/beta - Z_ro) with 1/beta = Z_a/Z_rs at low frequency (i_n Z_rs (C1 + Ctrim + Cp)/C2
* where S3 carries no current), and during the transfer, i_n Z_a; the two are combined with their
* correlation (the sampling instants 0.6 us apart), so slow noise appears once, as the offset does.
* Closed switches are never in a .noise run (the kit gives a fully-on nfet_g5v0d10v5 negative thermal
* noise); their terms are estimates from the measured capacitances and operating point:
*   S1's kT/C on C1, S3's kT/C on C2 and the trim switches' kT/C on the trim capacitance, all
*   sampled when S3 opens (upper bounds: the reset loop's 30 MHz limits the charge that moves);
*   S2 and the trim switches, closed while OUT is read: 4kT/gds through their plate capacitance,
*   shaped by the amplify loop (Z_a normalised); in x4 MG2 likewise through C1x; in x2 MCL in series
*   with CL on OUT, through the branch admittance and Z_a. Closed switches whose both ends sit on one
*   node's capacitor loop (MG1 in x2, MCX in x4) put no charge anywhere and have no term.
* With the pixel reset open PD has no DC path: 10 Gohm from CTO to PD and from B to VCDS (noiseless,
* noisy=0) give a defined operating point; their corners (265 Hz, 2 Hz) lie where the CDS weight is
* below 3e-4.
* AVDD-level controls are static or PWL sources through 1 kohm with 2 ns edges (20 fF of wiring),
* standing in for the level shifters' outputs. Each control is a DC level (set per run by alterparam,
* 1 = closed) in series with a PWL step that is zero at t = 0, used by the transients alone.

.options sparse
.param avdd={vdd}
.param gain4=0
.param vbias=1.30 vref=0.9 vcds0={(vref + vbias)/2} vcds4={vbias - (vbias - vref)/4} dvcds=0 vstep=0.193
* part A's switch states (1 = closed), the amplify phase's SUM current (lsum = 1), part O's output level,
* part F's pixel reset (lrf = 1: closed, run 8 only)
.param lcl=1 ls1=1 ls2=0 ls3=1 lsum=0 vhold=1.30 lrf=0
* transient: clamp opens, S3 opens, S1 opens, S2 closes (OUT is read at 1.0 us, B at 0.39 us); 2 ns edges
.param tcl=0.2u ts3=0.4u ts1=0.5u ts2=0.6u tr=2n

Vavdd AVDD 0 {avdd}
Vavss AVSS 0 0

* references through 100 ohm and a decoupling capacitor
Vpix vpix_s 0 dc 0.45 ac 1
Rpix vpix_s VPIX 100
Cpix VPIX 0 100p
Vcds vcds_s 0 {vcds0 + dvcds}
Rcds vcds_s VCDS 100
Ccds VCDS 0 100p
Vcds4 vcds4_s 0 {vcds4 + dvcds}
Rcds4 vcds4_s VCDS4 100
Ccds4 VCDS4 0 100p
Vdet vdet_s 0 1.0
Rdet vdet_s DETCOM 100
Cdet DETCOM 0 100p
Vvbias vbias_s 0 {vbias}
Rvbias vbias_s VBIAS 100
Cvbias VBIAS 0 100p
Vvref vref_s 0 {vref}
Rvref vref_s VREF 100
Cvref VREF 0 100p
Vvstep vstep_s 0 {vstep}
Rvstep vstep_s VSTEP 100
Cvstep VSTEP 0 100p

* 5 uA bias current from a source with 20 Mohm output resistance (the source's noise is the
* bench's, not the IP's: noiseless)
Ib AVDD IBIAS 5u
Rib AVDD IBIAS 20meg noisy=0
Xbias IBIAS VBP VBN_COL VBN_OTA VBP_CMP AVDD AVSS bias

* static controls (AVDD level through 1 kohm): select on, comparator idle (LATCH = 0),
* part F's pixel reset and clamp open, part A's pixel reset closed
Vsel sel_s 0 dc {avdd}
Rsel sel_s SEL 1k
Vselb selb_s 0 dc 0
Rselb selb_s SEL_B 1k
Vhi hi_s 0 dc {avdd}
Rhi hi_s HI 1k
Vlo lo_s 0 dc 0
Rlo lo_s LO 1k
* gain (static): G4, G4_B
Vg4 g4_s 0 dc {gain4*avdd}
Rg4 g4_s G4 1k
Vg4b g4b_s 0 dc {(1 - gain4)*avdd}
Rg4b g4b_s G4_B 1k

* ---- part F: the front end to B --------------------------------------------------------------
* photodiode model: 100 fF, dark
Cpd PD DETCOM 100f
* part F's pixel reset: open, except in run 8
Vrf rf_s 0 dc {lrf*avdd}
Rrf rf_s RSTF 1k
Vrfb rfb_s 0 dc {(1 - lrf)*avdd}
Rrfb rfb_s RSTF_B 1k
Xpix PD COLP VPIX VBP RSTF RSTF_B SEL SEL_B AVDD AVSS ctia_pixel
* column wire: 2 kohm, 2 pF in four sections (estimated metal load)
Rw1 COLP cw1 500
Cw1 cw1 0 0.5p
Rw2 cw1 cw2 500
Cw2 cw2 0 0.5p
Rw3 cw2 cw3 500
Cw3 cw3 0 0.5p
Rw4 cw3 COL 500
Cw4 COL 0 0.5p
Xcds COL B VCDS VCDS4 LO HI G4 G4_B VBN_COL AVDD AVSS cds_clamp
* C1's network seen from B in the integrate phase (to the virtual ground SUM): four units as C1's
XC1s_a B AVSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XC1s_b B AVSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XC1s_c B AVSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XC1s_d B AVSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
* C1x's four in x4
XC1s_e b1x AVSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XC1s_f b1x AVSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XC1s_g b1x AVSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XC1s_h b1x AVSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
Rb1x b1x B {1 + (1 - gain4)*1e12} noisy=0
Cwb B 0 20f
* operating point of the open switches (see above)
Rleak xpix.CTO PD 10g noisy=0
Rbdc B VCDS 10g noisy=0
* AC current into B for its capacitance (zero except in run 2), into PD for the CTIA (run 7)
Ib_ac 0 B dc 0 ac 0
Ipd_ac 0 PD dc 0 ac 0

* replica MIM units for the switches' kT/C: C1 (4 units), C1x (4 units), C2 (2 units), a trim unit, the
* half unit, CL
XC1r_a nc1 AVSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XC1r_b nc1 AVSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XC1r_c nc1 AVSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XC1r_d nc1 AVSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XC2r_a nc2 AVSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XC2r_b nc2 AVSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XC1xr_a nc1x AVSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XC1xr_b nc1x AVSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XC1xr_c nc1x AVSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XC1xr_d nc1x AVSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XCLr ncl AVSS sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1
XCur ncu AVSS sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XChr nch AVSS sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1
Rc1r nc1 0 10g noisy=0
Rc2r nc2 0 10g noisy=0
Rcur ncu 0 10g noisy=0
Rchr nch 0 10g noisy=0
Rc1xr nc1x 0 10g noisy=0
Rclr ncl 0 10g noisy=0
Ic1r 0 nc1 dc 0 ac 0
Ic2r 0 nc2 dc 0 ac 0
Icur 0 ncu dc 0 ac 0
Ichr 0 nch dc 0 ac 0
Ic1xr 0 nc1x dc 0 ac 0
Iclr 0 ncl dc 0 ac 0

* ---- part A: cds_clamp -> charge_amp with trim_dac, OUT's real load ---------------------------
Cpd2 PD2 DETCOM 100f
Xpix2 PD2 COLP2 VPIX VBP HI LO SEL SEL_B AVDD AVSS ctia_pixel
Rc1 COLP2 cc1 500
Cc1 cc1 0 0.5p
Rc2 cc1 cc2 500
Cc2 cc2 0 0.5p
Rc3 cc2 cc3 500
Cc3 cc3 0 0.5p
Rc4 cc3 COL2 500
Cc4 COL2 0 0.5p
Xcds2 COL2 B2 VCDS VCDS4 CL2 CL2_B G4 G4_B VBN_COL AVDD AVSS cds_clamp
Cwb2 B2 0 20f
Rbdc2 B2 VCDS 10g noisy=0

* switch controls: DC level {l*avdd} in series with a PWL step (transients only)
Vcl2d cl2_d 0 dc {lcl*avdd}
Vcl2t cl2_s cl2_d pwl(0 0 {tcl} 0 {tcl + tr} {-avdd})
Rcl2 cl2_s CL2 1k
Ccl2 CL2 0 20f
Vcl2bd cl2b_d 0 dc {(1 - lcl)*avdd}
Vcl2bt cl2b_s cl2b_d pwl(0 0 {tcl} 0 {tcl + tr} {avdd})
Rcl2b cl2b_s CL2_B 1k
Ccl2b CL2_B 0 20f
Vs3d s3_d 0 dc {ls3*avdd}
Vs3t s3_s s3_d pwl(0 0 {ts3} 0 {ts3 + tr} {-avdd})
Rs3 s3_s S3 1k
Cs3 S3 0 20f
Vs3bd s3b_d 0 dc {(1 - ls3)*avdd}
Vs3bt s3b_s s3b_d pwl(0 0 {ts3} 0 {ts3 + tr} {avdd})
Rs3b s3b_s S3_B 1k
Cs3b S3_B 0 20f
Vs1d s1_d 0 dc {ls1*avdd}
Vs1t s1_s s1_d pwl(0 0 {ts1} 0 {ts1 + tr} {-avdd})
Rs1 s1_s S1 1k
Cs1 S1 0 20f
Vs1bd s1b_d 0 dc {(1 - ls1)*avdd}
Vs1bt s1b_s s1b_d pwl(0 0 {ts1} 0 {ts1 + tr} {avdd})
Rs1b s1b_s S1_B 1k
Cs1b S1_B 0 20f
Vs2d s2_d 0 dc {ls2*avdd}
Vs2t s2_s s2_d pwl(0 0 {ts2} 0 {ts2 + tr} {avdd})
Rs2 s2_s S2 1k
Cs2 S2 0 20f
Vs2bd s2b_d 0 dc {(1 - ls2)*avdd}
Vs2bt s2b_s s2b_d pwl(0 0 {ts2} 0 {ts2 + tr} {-avdd})
Rs2b s2b_s S2_B 1k
Cs2b S2_B 0 20f

* trim code 32 at rest and in the frame: T5 = 1, T4..T0 = 0, H = 1
Xamp B2 SUM OUT VBIAS VBN_OTA S1 S1_B S2 S2_B S3 S3_B G4 G4_B AVDD AVSS charge_amp
Xdac SUM VSTEP LO HI LO HI LO HI LO HI LO HI HI LO HI LO AVDD AVSS trim_dac
Cw_sum SUM 0 10f
* SUM's DC path with S3 open (switch leakage made explicit) and the amplify phase's set current
Rsum OUT SUM 1g noisy=0
Isum 0 SUM dc {lsum*(vbias - vref)/1g}
* OUT's load: the comparator asleep (LATCH = 0, EN_B high: its preamplifier's tail cut), as through
* every frame, 1 pF of next stage, 100 fF of wiring
Xcmp OUT VREF LO HI HI cmp_q VBP_CMP AVDD AVSS comparator
Cnext OUT 0 1p
Cw_out OUT 0 100f
* 1 A into OUT for Z_rs and Z_a (zero except in runs 4 and 5)
Iinj 0 OUT dc 0 ac 0

* ---- replicas: on-conductance of the switches that a frame holds closed -------------------------
* The drawn blocks are simulated extracted, and their devices lose the schematic's names; these bench
* copies have the schematic's sizes and the amplify phase's bias (drain = source): S2's transmission
* gate at VBIAS (c1l = VBIAS with S2 closed), a trim plate's switch to VSTEP (bit 5 and the half unit
* at code 32) and one to AVSS (bits 0-4); the mode switches MG2 (x4: C1x to c1l, at VBIAS) and MCL
* (x2: CL's plate to AVSS). Each carries no current and touches no node of the parts.
XREP_S2N VBIAS HI VBIAS AVSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
XREP_S2P VBIAS LO VBIAS AVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
XREP_TU VSTEP HI VSTEP AVSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XREP_TD AVSS HI AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XREP_G2N VBIAS HI VBIAS AVSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XREP_G2P VBIAS LO VBIAS AVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XREP_CL AVSS HI AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

* ---- part O: the OTA alone, output held through 100 ohm --------------------------------------
Xota_n VBIAS VBIAS outn VBN_OTA AVDD AVSS ota
Rn outn hold 100 noisy=0
Vhold hold 0 dc {vhold} ac 0
Iinj_n 0 outn dc 0 ac 0

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames

* --- runs 1 and 2: front end -----------------------------------------------------------------
op
print v(pd) v(xpix.cto) v(col) v(b) v(col2) v(b2) v(sum) v(out) v(outn)
let g4v = floor(v(g4_s)/v(avdd) + 0.5)
set g4s = "$&g4v"
alter @ib_ac[acmag] = 1
alter @ic1r[acmag] = 1
alter @ic2r[acmag] = 1
alter @icur[acmag] = 1
alter @ichr[acmag] = 1
alter @ic1xr[acmag] = 1
alter @iclr[acmag] = 1
alter @vpix[acmag] = 0
ac lin 1 100k 100k
let cb = 1/(2*pi*100e3*mag(v(b)))
let c1 = 1/(2*pi*100e3*mag(v(nc1)))
let c2 = 1/(2*pi*100e3*mag(v(nc2)))
let cu = 1/(2*pi*100e3*mag(v(ncu)))
let ch = 1/(2*pi*100e3*mag(v(nch)))
let c1x = 1/(2*pi*100e3*mag(v(nc1x)))
let ccl = 1/(2*pi*100e3*mag(v(ncl)))
* the gain (0 or 1, from the operating point); C1 of the transfer, with C1x in x4
let g4 = $g4s
let c1 = c1 + g4*c1x
let c_b_pf = cb*1e12
echo "c_b_pf = $&c_b_pf"
print cb c1 c2 cu ch ccl c1x g4 > noise_cap.txt
alter @ib_ac[acmag] = 0
alter @ic1r[acmag] = 0
alter @ic2r[acmag] = 0
alter @icur[acmag] = 0
alter @ichr[acmag] = 0
alter @ic1xr[acmag] = 0
alter @iclr[acmag] = 0
alter @vpix[acmag] = 1
noise v(b) vpix dec 20 1 1g 1
setplot noise1
write noise_fe.raw

* --- run 3: the OTA alone at the reset level, then at the dark level ---------------------------
alter @vpix[acmag] = 0
alter @iinj_n[acmag] = 1
ac dec 20 1 1g
let zo_re = real(v(outn))
let zo_im = imag(v(outn))
wrdata noise_zo_rst.txt zo_re zo_im
noise v(outn) vhold dec 20 1 1g 1
setplot noise3
write noise_ota_rst.raw
alter @vhold[acmag] = 0
alter @vhold[dc] = 0.9
ac dec 20 1 1g
let zo_re = real(v(outn))
let zo_im = imag(v(outn))
wrdata noise_zo_amp.txt zo_re zo_im
noise v(outn) vhold dec 20 1 1g 1
setplot noise5
write noise_ota_amp.raw

* --- run 4: reset phase as S3 opens: clamp open, S1 and S3 closed --------------------------------
alterparam lcl=0
reset
op
print v(b2) v(sum) v(out)
alter @iinj[acmag] = 1
ac dec 20 1 1g
let zrs_re = real(v(sum))
let zrs_im = imag(v(sum))
let zro_re = real(v(out))
let zro_im = imag(v(out))
wrdata noise_zrs.txt zrs_re zrs_im zro_re zro_im
* --- run 5: amplify phase, dark: S1, S3 open, S2 closed --------------------------------------
alterparam ls1=0
alterparam ls3=0
alterparam ls2=1
alterparam lsum=1
reset
op
print v(sum) v(out) v(xamp.c1l)
let gds_s2 = @m.xrep_s2n.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xrep_s2p.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_t5 = @m.xrep_tu.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_t4 = @m.xrep_td.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_t3 = @m.xrep_td.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_t2 = @m.xrep_td.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_t1 = @m.xrep_td.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_t0 = @m.xrep_td.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_th = @m.xrep_tu.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_g2 = @m.xrep_g2n.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xrep_g2p.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_cl = @m.xrep_cl.msky130_fd_pr__nfet_g5v0d10v5[gds]
let out_dark = v(out)
print out_dark gds_s2 gds_t5 gds_t4 gds_t3 gds_t2 gds_t1 gds_t0 gds_th gds_g2 gds_cl > noise_gds.txt
alter @iinj[acmag] = 1
ac dec 20 1 1g
let za_re = real(v(out))
let za_im = imag(v(out))
wrdata noise_za.txt za_re za_im

* --- run 6: gain from B to OUT, two transients ------------------------------------------------
alterparam lcl=1
alterparam ls1=1
alterparam ls3=1
alterparam ls2=0
alterparam lsum=0
alterparam dvcds=0.02
reset
save v(b2) v(out) v(sum)
tran 0.5n 1.0u 0 1n
meas tran b_p find v(b2) at=0.39u
meas tran out_p find v(out) at=1.0u
print b_p out_p > noise_gain_p.txt
alterparam dvcds=-0.02
reset
save v(b2) v(out) v(sum)
tran 0.5n 1.0u 0 1n
meas tran b_m find v(b2) at=0.39u
meas tran out_m find v(out) at=1.0u
print b_m out_m > noise_gain_m.txt

* --- run 7: the CTIA in the integrate phase, 1 A into PD -----------------------------------------
alterparam dvcds=0
reset
op
alter @vpix[acmag] = 0
alter @ipd_ac[acmag] = 1
ac dec 20 1 1g
let pd_re = real(v(pd))
let pd_im = imag(v(pd))
let cto_re = real(v(xpix.cto))
let cto_im = imag(v(xpix.cto))
let b_re = real(v(b))
let b_im = imag(v(b))
wrdata noise_ctia.txt pd_re pd_im cto_re cto_im b_re b_im

* --- run 8: PD's noise with the pixel in reset ---------------------------------------------------
alterparam lrf=1
reset
op
print v(pd) v(xpix.cto)
noise v(pd) vpix dec 20 1 1g 1
setplot previous
write noise_rst.raw
.endc
.end
