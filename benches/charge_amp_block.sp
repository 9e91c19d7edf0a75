* charge_amp_block: the charge amplifier alone, settling of a ~1 V output step after S2 closes
*
* Device: charge_amp (OTA, C1 = 2 C2, CL, S1-S3; C1x and the mode switches for x4), extracted layout
* or schematic as signoff supplies it. Gain: .param gain4 (0: x2, default; 1: x4, a row's at = {gain4 = 1}).
* Loads as in the channel: next stage 1 pF and the comparator's input awake, 0.7 pF, as kit MIMs on OUT
* (asleep in a frame, its input is switched off OUT: the frame's load is lighter); the trim
* array on SUM stands as 0.33 pF of kit MIM (its units' top plates are SUM, the bottom plates sit on
* driven, quiet nets at rest).
* Bias: VBIAS 1.30 V through 100 ohm with 100 pF decoupling; VBN_OTA from a kit nfet diode W=7 L=1
* nf=5 fed 5 uA (as the bias block does), so the W=100 tail draws 71 uA.
* B: the clamp node, a source at VBIAS + dv through 1 kohm with 8 pF (the clamp capacitor seen from B);
* in x4 at VBIAS + dv/2, so that OUT steps by about 1 V in either gain.
* Controls as in the channel (and as benches/settle.sp): 1.8 V logic edges (2 ns) into a
* sky130_fd_sc_hd__buf_2 on DVDD, then the project's level_shifter, whose AVDD-level true and complement
* drive the switches, 20 fF of wiring on each. The shifter's complement leads its true output by about
* 1.5 ns (its edges take 0.2-0.7 ns), which sets how S3's channel charge splits onto SUM: with ideal
* complementary 2 ns edges through 1 kohm this bench read OUT 3.3 mV lower at tt than the channel
* (doc/notes/model-pretrim-term.md). G4 and G4_B static AVDD levels through 1 kohm.
* Sequence (as benches/settle.sp): reset with S1 and S3 closed to 1.0 us; S3 opens at 1.0 us
* (bottom-plate sampling), S1 at 1.1 us, S2 closes at 1.2 us; the record ends at 2.4 us.
* Transfer: OUT steps by about (C1/C2) dv / (1 + gain4) = 1 V from its reset level.
* Figures: the post script (arclume.measure.settling) reads settle.txt of the first run (dv = 0.5 V)
* and prints settling_ns, step_v and out_final_v; the deck prints gain = dOUT/dB, from a second run
* at dv = 0.4 V: the difference of OUT's final levels over the difference of B's sampled levels; and
* i_amp_ua, the block's AVDD current (the OTA's tail and mirror) averaged over the last 200 ns of the
* first run, less the 5 uA that the bench feeds its bias diode from AVDD.

.param avdd={vdd}
.param gain4=0
.param vbias=1.30 dv=0.5
.param ts3=1.0u ts1=1.1u ts2=1.2u tr=2n

Vavdd AVDD 0 {avdd}
Vavss AVSS 0 0

* VBIAS through 100 ohm, decoupled
Vvbias vbias_s 0 {vbias}
Rvbias vbias_s VBIAS 100
Cvbias VBIAS 0 100p

* VBN_OTA: 5 uA (20 Mohm source) into a kit nfet diode W=10 L=1 nf=5 (2 um fingers, as the tail's)
Ib AVDD VBN_OTA 5u
Rib AVDD VBN_OTA 20meg
XMb VBN_OTA VBN_OTA AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=7 nf=5 ad=1.218 as=1.218 pd=11.32 ps=11.32
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

* B: the clamp node at VBIAS + dv (dv/2 in x4), through 1 kohm with the clamp capacitor's 8 pF
Vvb vb_s 0 {vbias + dv/(1 + gain4)}
Rvb vb_s B 1k
Ccc B 0 8p

* controls as in the channel: 1.8 V logic edges (2 ns), a sky130_fd_sc_hd__buf_2, the level_shifter
* (closed = S high, S_B low); 20 fF of wiring on each
Vdvdd DVDD 0 {dvdd}
Vs1 s1_l 0 PWL(0 {dvdd} {ts1} {dvdd} {ts1 + tr} 0)
Vs2 s2_l 0 PWL(0 0 {ts2} 0 {ts2 + tr} {dvdd})
Vs3 s3_l 0 PWL(0 {dvdd} {ts3} {dvdd} {ts3 + tr} 0)
Xb1 s1_l 0 0 DVDD DVDD s1_d sky130_fd_sc_hd__buf_2
Xb2 s2_l 0 0 DVDD DVDD s2_d sky130_fd_sc_hd__buf_2
Xb3 s3_l 0 0 DVDD DVDD s3_d sky130_fd_sc_hd__buf_2
Xls1 s1_d S1 S1_B DVDD 0 AVDD AVSS level_shifter
Xls2 s2_d S2 S2_B DVDD 0 AVDD AVSS level_shifter
Xls3 s3_d S3 S3_B DVDD 0 AVDD AVSS level_shifter
Cs1 S1 0 20f
Cs1b S1_B 0 20f
Cs2 S2 0 20f
Cs2b S2_B 0 20f
Cs3 S3 0 20f
Cs3b S3_B 0 20f

* gain: G4 and G4_B from gain4 (0: x2, 1: x4; signoff's --at gain4=1), static AVDD levels through
* 1 kohm like the level shifters' outputs, changed only between runs
Vg4 g4_s 0 dc {gain4*avdd}
Rg4 g4_s G4 1k
Vg4b g4b_s 0 dc {(1 - gain4)*avdd}
Rg4b g4b_s G4_B 1k

Xamp B SUM OUT VBIAS VBN_OTA S1 S1_B S2 S2_B S3 S3_B G4 G4_B AVDD AVSS charge_amp

* loads as kit MIMs (top plate on the node): next stage 1 pF (W=L=22), comparator 0.7 pF (W=L=18.5),
* trim array on SUM 0.33 pF (W=L=12.7)
XCnext OUT AVSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XCcmp OUT AVSS sky130_fd_pr__cap_mim_m3_1 W=18.5 L=18.5 MF=1 m=1
XCtrim SUM AVSS sky130_fd_pr__cap_mim_m3_1 W=12.7 L=12.7 MF=1 m=1

.options reltol=1e-4
.control
set noaskquit
save v(out) v(s2) v(b) i(vavdd)
tran 0.1n 2.4u 0 0.5n
meas tran out_reset_v find v(out) at=1.19u
meas tran iavdd avg i(vavdd) from=2.2u to=2.4u
let i_amp_ua = -iavdd*1e6 - 5
print i_amp_ua
meas tran vb_hi find v(b) at=1.09u
meas tran out_hi avg v(out) from=2.2u to=2.4u
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(out) v(s2)
alterparam dv=0.4
reset
tran 0.1n 2.4u 0 0.5n
meas tran vb_lo find v(b) at=1.09u
meas tran out_lo avg v(out) from=2.2u to=2.4u
let gain = (tran1.out_hi - out_lo) / (tran1.vb_hi - vb_lo)
print gain
.endc
.end
