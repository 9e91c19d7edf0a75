* cds_clamp_block: the clamp CDS alone, its transfer ratio alpha = dV(B)/dV(COL) and the clamp's settling
* COL is driven from a bench source with 20 ns edges through the column line (2 kohm, 2 pF in four
* sections); the block's sink M3 takes its bias from a bench diode (kit nfet W=10 L=2 fed 5 uA, so the
* sink draws ~10 uA through the line). VCDS and VCDS4 come through 100 ohm with 100 pF of decoupling. B
* carries what the channel hangs on it: C1 (1 pF MIM in x2, 2 pF in x4) to a held node standing for the
* summing node, plus 20 fF.
* Gain: .param gain4 (0: x2, default; 1: x4, a row's at = {gain4 = 1}) sets G4 and G4_B (static AVDD
* levels through 1 kohm), so the clamp takes VCDS4 in place of VCDS, and doubles C1 on B.
* Timing: clamp closed 0-1 us (B at VCDS); clamp open at 1 us; column step +0.5 V at 1.5 us;
* clamp closed again at 2.2 us, and B settles back to VCDS.
*   alpha        = (V(B) after - before the step) / (V(COL) after - before), both 50 ns before the
*                  step and 450 ns after it, the clamp open throughout
*   b_open_mv    = B just before the column step against its reference's source level: what the clamp's
*                  opening leaves on B (its charge injection), in mV
*   b_settle_ns  = time from the clamp's closing edge until B stays within 1 mV of its reference's source
*                  level (VCDS, or VCDS4 in x4)

.param avdd={vdd}
.param gain4=0
.param vcol0=1.0 dvcol=0.5 vcds0=1.088 vcds4=1.193 vsum=1.30
.param vref_b={vcds0 + gain4*(vcds4 - vcds0)}

Vavdd AVDD 0 {avdd}
Vavss AVSS 0 0

* references through 100 ohm and a decoupling capacitor
Vcds vcds_s 0 {vcds0}
Rcds vcds_s VCDS 100
Ccds VCDS 0 100p
Vcds4 vcds4_s 0 {vcds4}
Rcds4 vcds4_s VCDS4 100
Ccds4 VCDS4 0 100p
Vsum vsum_s 0 {vsum}
Rsum vsum_s SUMH 100
Csum SUMH 0 100p

* sink bias: a diode-connected kit nfet W=10 L=2 fed 5 uA (source of 20 Mohm), filtered as the bias bank's
Ib AVDD VBN_COL 5u
Rib AVDD VBN_COL 20meg
XMd VBN_COL VBN_COL AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
Cbn VBN_COL 0 10p

* the column: source with 20 ns edges, then the line (2 kohm, 2 pF, four sections)
Vcol col_s 0 pwl(0 {vcol0} 1.5u {vcol0} 1.52u {vcol0 + dvcol})
Rw1 col_s cw1 500
Cw1 cw1 0 0.5p
Rw2 cw1 cw2 500
Cw2 cw2 0 0.5p
Rw3 cw2 cw3 500
Cw3 cw3 0 0.5p
Rw4 cw3 COL 500
Cw4 COL 0 0.5p

* the clamp's control as in the channel: a 1.8 V logic edge (2 ns) into a sky130_fd_sc_hd__buf_2 on
* DVDD, then the project's level_shifter, whose true and complement drive the clamp's nfet and pfet;
* 20 fF of wiring on each. (With AVDD-level sources through 1 kohm and 5 ns edges B stepped by
* -0.05 mV as the clamp opened; through the shifter it steps by -0.17 mV, as in the channel.) The
* gain's G4 and G4_B are static AVDD levels through 1 kohm.
Vdvdd DVDD 0 {dvdd}
Vcl cl_l 0 pwl(0 {dvdd} 1u {dvdd} 1.002u 0 2.2u 0 2.202u {dvdd})
Xbcl cl_l 0 0 DVDD DVDD cl_d sky130_fd_sc_hd__buf_2
Xlscl cl_d CLAMP CLAMP_B DVDD 0 AVDD AVSS level_shifter
Ccl CLAMP 0 20f
Cclb CLAMP_B 0 20f
Vg4 g4_s 0 dc {gain4*avdd}
Rg4 g4_s G4 1k
Vg4b g4b_s 0 dc {(1 - gain4)*avdd}
Rg4b g4b_s G4_B 1k

Xdut COL B VCDS VCDS4 CLAMP CLAMP_B G4 G4_B VBN_COL AVDD AVSS cds_clamp

* B's load in the channel: C1 (a 1 pF MIM, its bottom plate on B through S1) to the held summing node,
* wiring; in x4 C1 with C1x, 2 pF (a MIM of sqrt(2) the side)
.param wc1={22.2*sqrt(1 + gain4)}
XC1 SUMH B sky130_fd_pr__cap_mim_m3_1 W={wc1} L={wc1} MF=1
Cwb B 0 20f

.options method=gear
.tran 1n 3.2u

.meas tran vb1 find v(B) at=1.45u
.meas tran vc1 find v(COL) at=1.45u
.meas tran vb2 find v(B) at=1.97u
.meas tran vc2 find v(COL) at=1.97u
.meas tran alpha param='(vb2 - vb1) / (vc2 - vc1)'
.meas tran b_open_mv param='(vb1 - vref_b) * 1e3'
.meas tran icol find i(Vcol) at=1.45u
.meas tran i_sink_ua param='-icol * 1e6'
.meas tran vb_end find v(B) at=3.15u
.meas tran t_close when v(CLAMP)='avdd/2' rise=1
.meas tran t_in when v(B)='vref_b + 1m' fall=last
.meas tran b_settle_ns param='(t_in - t_close) * 1e9'
.end
