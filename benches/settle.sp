* settle: charge amplifier output settling to 0.1 % of a 1 V step, from S2's closing edge
*
* Device: charge_amp (ota, C1 = 2 C2, S1-S3) with trim_dac on SUM at rest (code 32, half unit at
* VSTEP), VBN_OTA from the bias block; schematic with estimated wiring (SUM 20 fF, OUT 100 fF,
* B 50 fF, 20 fF on each switch control). OUT drives the next stage (1 pF) and the comparator cell,
* asleep as in every frame.
* Transfer: B holds V1 = VBIAS + 0.5 V in x2, VBIAS + 0.25 V in x4 (the clamp node: 8 pF of Cc, fed
* through the clamp gate's ~1 kohm), so OUT steps by (C1/C2) x (V1 - VBIAS) = 1 V, from its reset level
* (VBIAS + OTA offset) to about VBIAS + 1 V = 2.3 V, the top of the linear range.
* Gain: .param gain4 (0: x2, default; 1: x4, signoff's --at gain4=1) drives G4 and G4_B through a kit
* buffer and the level shifter, as the gain register does in the channel, static through the run.
* Sequence: reset (S1, S3 closed) to 1.0 us; S3 opens at 1.0 us (bottom-plate sampling), S1 at
* 1.1 us, S2 closes at 1.2 us; the record ends at 4.4 us (3.2 us after S2: a starved amplifier still
* settles inside it and reads as slow, rather than leave no final value). The switch controls come
* from 1.8 V edges through a kit buffer and the level shifter, as in the channel.
* The post script (arclume.measure.settling) reads settle.txt and prints settling_ns, step_v and
* out_final_v.

.param avdd={vdd}
.param gain4=0
.param vbias=1.30 vstep=0.193 vref=0.9 v1={vbias + 0.5/(1 + gain4)}
.param ts3=1.0u ts1=1.1u ts2=1.2u tr=2n tstop=4.4u

Vavdd AVDD 0 {avdd}
Vavss AVSS 0 0

* references through 100 ohm and a decoupling capacitor
Vvbias vbias_s 0 {vbias}
Rvbias vbias_s VBIAS 100
Cvbias VBIAS 0 100p
Vvstep vstep_s 0 {vstep}
Rvstep vstep_s VSTEP 100
Cvstep VSTEP 0 100p
Vvref vref_s 0 {vref}
Rvref vref_s VREF 100
Cvref VREF 0 100p

* B: the clamp node at V1, through the clamp gate's ~1 kohm, Cc ~8 pF to the column
Vvb vb_s 0 {v1}
Rvb vb_s B 1k
Ccc B 0 8p
Cw_b B 0 50f

* 5 uA bias current from a source with 20 Mohm output resistance
Ib AVDD IBIAS 5u
Rib AVDD IBIAS 20meg
Xbias IBIAS VBP VBN_COL VBN_OTA VBP_CMP AVDD AVSS bias

* switch controls as in the channel: 1.8 V logic edges (2 ns) into a sky130_fd_sc_hd__buf_2 on DVDD,
* then the project's level_shifter, whose AVDD-level true and complement drive the switches; 20 fF of
* wiring on each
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
Vg4 g4_l 0 dc {gain4*dvdd}
Xb4 g4_l 0 0 DVDD DVDD g4_d sky130_fd_sc_hd__buf_2
Xls4 g4_d G4 G4_B DVDD 0 AVDD AVSS level_shifter
Cs1 S1 0 20f
Cs1b S1_B 0 20f
Cs2 S2 0 20f
Cs2b S2_B 0 20f
Cs3 S3 0 20f
Cs3b S3_B 0 20f
Cg4 G4 0 20f
Cg4b G4_B 0 20f

* trim code 32 at rest: T5 = 1, T4..T0 = 0, H = 1
Vthi thi_s 0 dc {avdd}
Rthi thi_s THI 1k
Vtlo tlo_s 0 dc 0
Rtlo tlo_s TLO 1k

Xamp B SUM OUT VBIAS VBN_OTA S1 S1_B S2 S2_B S3 S3_B G4 G4_B AVDD AVSS charge_amp
Xdac SUM VSTEP TLO THI TLO THI TLO THI TLO THI TLO THI THI TLO THI TLO AVDD AVSS trim_dac

* loads: next stage 1 pF, the comparator asleep (LATCH low, EN_B high), wiring
Cnext OUT 0 1p
Xcmp OUT VREF TLO THI THI cmp_q VBP_CMP AVDD AVSS comparator
Cw_out OUT 0 100f
Cw_sum SUM 0 20f

.options reltol=1e-4
.control
set noaskquit
save v(out) v(s2) v(sum)
tran 0.1n 4.4u 0 0.5n
meas tran out_reset_v find v(out) at=1.19u
meas tran sum_hold_v find v(sum) at=1.19u
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(out) v(s2)
.endc
.end
