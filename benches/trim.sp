* trim: step and DNL of the trim DAC, seen at the charge amplifier's output
*
* Device: charge_amp with trim_dac on SUM, VBN_OTA from the bias block; schematic with estimated
* wiring (SUM 20 fF, OUT 100 fF, B 50 fF, 20 fF on each control). OUT drives 1 pF + 0.7 pF (the
* comparator's input, awake as in a calibration).
* Gain: .param gain4 (0: x2, default; 1: x4, signoff's --at gain4=1); B at VCDS in x2, VCDS4 in x4.
* One dark transfer (B at VCDS = 1.10 V: OUT = VREF = 0.9 V at code 32), then, with S2 still closed,
* the code steps every 400 ns; charge on SUM is conserved, so each code moves OUT by
* (32 - code) x step. Sequence from 1.8 us (code 32 before), one slot each:
*   31 33 0 1 2 63 62 16 15 48 47 8 7 24 23 4 3, then 32 with the half unit dropped to AVSS, then 32 at rest.
* OUT is read 10 ns before each slot ends. Figures:
*   trim_step_mv   end-point step, (OUT(0) - OUT(63)) / 63
*   trim_dnl_lsb   worst |DNL| over the transitions 0-1 1-2 3-4 7-8 15-16 23-24 31-32 32-33 47-48 62-63
*   trim_inl_lsb   worst |INL| of the codes read, against the end-point line
*   trim_half_lsb  the half unit's step, in steps (its booked ratio 0.530)
*   trim_return_uv OUT back at code 32 against the first code-32 reading (leakage and settling)
*   trim_w0_lsb .. trim_w5_lsb  each bit's weight in steps, code 0 against the code with that bit
*                  alone (the real-number model's TRIM_Wk_LSB)
* Controls are AVDD-level PWL sources through 1 kohm with 2 ns edges, standing in for the level
* shifters' outputs.

.param avdd={vdd}
.param gain4=0
* B at the dark level of an ideal gain: (VREF + VBIAS)/2 in x2, (VREF + 3 VBIAS)/4 in x4
.param vbias=1.30 vcds=1.10 vcds4=1.20 vstep=0.193
.param ts3=1.0u ts1=1.1u ts2=1.2u tr=2n

Vavdd AVDD 0 {avdd}
Vavss AVSS 0 0

* references through 100 ohm and a decoupling capacitor
Vvbias vbias_s 0 {vbias}
Rvbias vbias_s VBIAS 100
Cvbias VBIAS 0 100p
Vvstep vstep_s 0 {vstep}
Rvstep vstep_s VSTEP 100
Cvstep VSTEP 0 100p

* B: the clamp node at VCDS (dark), through the clamp gate's ~1 kohm, Cc ~8 pF to the column
Vvb vb_s 0 {vcds + gain4*(vcds4 - vcds)}
Rvb vb_s B 1k
Ccc B 0 8p
Cw_b B 0 50f

* 5 uA bias current from a source with 20 Mohm output resistance
Ib AVDD IBIAS 5u
Rib AVDD IBIAS 20meg
Xbias IBIAS VBP VBN_COL VBN_OTA VBP_CMP AVDD AVSS bias

* switch controls: reset to 1.0 us, then S3, S1 open and S2 closes
Vs1 s1_s 0 PWL(0 {avdd} {ts1} {avdd} {ts1 + tr} 0)
Rs1 s1_s S1 1k
Cs1 S1 0 20f
Vs1b s1b_s 0 PWL(0 0 {ts1} 0 {ts1 + tr} {avdd})
Rs1b s1b_s S1_B 1k
Cs1b S1_B 0 20f
Vs2 s2_s 0 PWL(0 0 {ts2} 0 {ts2 + tr} {avdd})
Rs2 s2_s S2 1k
Cs2 S2 0 20f
Vs2b s2b_s 0 PWL(0 {avdd} {ts2} {avdd} {ts2 + tr} 0)
Rs2b s2b_s S2_B 1k
Cs2b S2_B 0 20f
Vs3 s3_s 0 PWL(0 {avdd} {ts3} {avdd} {ts3 + tr} 0)
Rs3 s3_s S3 1k
Cs3 S3 0 20f
Vs3b s3b_s 0 PWL(0 0 {ts3} 0 {ts3 + tr} {avdd})
Rs3b s3b_s S3_B 1k
Cs3b S3_B 0 20f
* gain: G4 and G4_B from gain4 (0: x2, 1: x4; signoff's --at gain4=1), static AVDD levels through
* 1 kohm like the level shifters' outputs, 20 fF of wiring each
Vg4 g4_s 0 dc {gain4*avdd}
Rg4 g4_s G4 1k
Cg4 G4 0 20f
Vg4b g4b_s 0 dc {(1 - gain4)*avdd}
Rg4b g4b_s G4_B 1k
Cg4b G4_B 0 20f

* trim code sequence (see above)
Vt0 t0_s 0 PWL(0 0 1.8u 0 {1.8u + tr} {avdd} 2.6u {avdd} {2.6u + tr} 0 3.0u 0 {3.0u + tr} {avdd} 3.4u {avdd} {3.4u + tr} 0 3.8u 0 {3.8u + tr} {avdd} 4.2u {avdd} {4.2u + tr} 0 5.0u 0 {5.0u + tr} {avdd} 5.4u {avdd} {5.4u + tr} 0 5.8u 0 {5.8u + tr} {avdd} 6.2u {avdd} {6.2u + tr} 0 6.6u 0 {6.6u + tr} {avdd} 7.0u {avdd} {7.0u + tr} 0 7.4u 0 {7.4u + tr} {avdd} 7.8u {avdd} {7.8u + tr} 0 8.2u 0 {8.2u + tr} {avdd} 8.6u {avdd} {8.6u + tr} 0)
Rt0 t0_s T0 1k
Ct0 T0 0 20f
Vt0b t0_b_s 0 PWL(0 {avdd} 1.8u {avdd} {1.8u + tr} 0 2.6u 0 {2.6u + tr} {avdd} 3.0u {avdd} {3.0u + tr} 0 3.4u 0 {3.4u + tr} {avdd} 3.8u {avdd} {3.8u + tr} 0 4.2u 0 {4.2u + tr} {avdd} 5.0u {avdd} {5.0u + tr} 0 5.4u 0 {5.4u + tr} {avdd} 5.8u {avdd} {5.8u + tr} 0 6.2u 0 {6.2u + tr} {avdd} 6.6u {avdd} {6.6u + tr} 0 7.0u 0 {7.0u + tr} {avdd} 7.4u {avdd} {7.4u + tr} 0 7.8u 0 {7.8u + tr} {avdd} 8.2u {avdd} {8.2u + tr} 0 8.6u 0 {8.6u + tr} {avdd})
Rt0b t0_b_s T0_B 1k
Ct0b T0_B 0 20f
Vt1 t1_s 0 PWL(0 0 1.8u 0 {1.8u + tr} {avdd} 2.2u {avdd} {2.2u + tr} 0 3.4u 0 {3.4u + tr} {avdd} 4.6u {avdd} {4.6u + tr} 0 5.0u 0 {5.0u + tr} {avdd} 5.4u {avdd} {5.4u + tr} 0 5.8u 0 {5.8u + tr} {avdd} 6.2u {avdd} {6.2u + tr} 0 6.6u 0 {6.6u + tr} {avdd} 7.0u {avdd} {7.0u + tr} 0 7.4u 0 {7.4u + tr} {avdd} 7.8u {avdd} {7.8u + tr} 0 8.2u 0 {8.2u + tr} {avdd} 8.6u {avdd} {8.6u + tr} 0)
Rt1 t1_s T1 1k
Ct1 T1 0 20f
Vt1b t1_b_s 0 PWL(0 {avdd} 1.8u {avdd} {1.8u + tr} 0 2.2u 0 {2.2u + tr} {avdd} 3.4u {avdd} {3.4u + tr} 0 4.6u 0 {4.6u + tr} {avdd} 5.0u {avdd} {5.0u + tr} 0 5.4u 0 {5.4u + tr} {avdd} 5.8u {avdd} {5.8u + tr} 0 6.2u 0 {6.2u + tr} {avdd} 6.6u {avdd} {6.6u + tr} 0 7.0u 0 {7.0u + tr} {avdd} 7.4u {avdd} {7.4u + tr} 0 7.8u 0 {7.8u + tr} {avdd} 8.2u {avdd} {8.2u + tr} 0 8.6u 0 {8.6u + tr} {avdd})
Rt1b t1_b_s T1_B 1k
Ct1b T1_B 0 20f
Vt2 t2_s 0 PWL(0 0 1.8u 0 {1.8u + tr} {avdd} 2.2u {avdd} {2.2u + tr} 0 3.8u 0 {3.8u + tr} {avdd} 4.6u {avdd} {4.6u + tr} 0 5.0u 0 {5.0u + tr} {avdd} 5.4u {avdd} {5.4u + tr} 0 5.8u 0 {5.8u + tr} {avdd} 6.2u {avdd} {6.2u + tr} 0 6.6u 0 {6.6u + tr} {avdd} 7.0u {avdd} {7.0u + tr} 0 7.4u 0 {7.4u + tr} {avdd} 8.2u {avdd} {8.2u + tr} 0)
Rt2 t2_s T2 1k
Ct2 T2 0 20f
Vt2b t2_b_s 0 PWL(0 {avdd} 1.8u {avdd} {1.8u + tr} 0 2.2u 0 {2.2u + tr} {avdd} 3.8u {avdd} {3.8u + tr} 0 4.6u 0 {4.6u + tr} {avdd} 5.0u {avdd} {5.0u + tr} 0 5.4u 0 {5.4u + tr} {avdd} 5.8u {avdd} {5.8u + tr} 0 6.2u 0 {6.2u + tr} {avdd} 6.6u {avdd} {6.6u + tr} 0 7.0u 0 {7.0u + tr} {avdd} 7.4u {avdd} {7.4u + tr} 0 8.2u 0 {8.2u + tr} {avdd})
Rt2b t2_b_s T2_B 1k
Ct2b T2_B 0 20f
Vt3 t3_s 0 PWL(0 0 1.8u 0 {1.8u + tr} {avdd} 2.2u {avdd} {2.2u + tr} 0 3.8u 0 {3.8u + tr} {avdd} 4.6u {avdd} {4.6u + tr} 0 5.0u 0 {5.0u + tr} {avdd} 5.4u {avdd} {5.4u + tr} 0 5.8u 0 {5.8u + tr} {avdd} 6.6u {avdd} {6.6u + tr} 0 7.0u 0 {7.0u + tr} {avdd} 7.4u {avdd} {7.4u + tr} 0)
Rt3 t3_s T3 1k
Ct3 T3 0 20f
Vt3b t3_b_s 0 PWL(0 {avdd} 1.8u {avdd} {1.8u + tr} 0 2.2u 0 {2.2u + tr} {avdd} 3.8u {avdd} {3.8u + tr} 0 4.6u 0 {4.6u + tr} {avdd} 5.0u {avdd} {5.0u + tr} 0 5.4u 0 {5.4u + tr} {avdd} 5.8u {avdd} {5.8u + tr} 0 6.6u 0 {6.6u + tr} {avdd} 7.0u {avdd} {7.0u + tr} 0 7.4u 0 {7.4u + tr} {avdd})
Rt3b t3_b_s T3_B 1k
Ct3b T3_B 0 20f
Vt4 t4_s 0 PWL(0 0 1.8u 0 {1.8u + tr} {avdd} 2.2u {avdd} {2.2u + tr} 0 3.8u 0 {3.8u + tr} {avdd} 5.0u {avdd} {5.0u + tr} 0 5.4u 0 {5.4u + tr} {avdd} 5.8u {avdd} {5.8u + tr} 0 7.0u 0 {7.0u + tr} {avdd} 7.8u {avdd} {7.8u + tr} 0)
Rt4 t4_s T4 1k
Ct4 T4 0 20f
Vt4b t4_b_s 0 PWL(0 {avdd} 1.8u {avdd} {1.8u + tr} 0 2.2u 0 {2.2u + tr} {avdd} 3.8u {avdd} {3.8u + tr} 0 5.0u 0 {5.0u + tr} {avdd} 5.4u {avdd} {5.4u + tr} 0 5.8u 0 {5.8u + tr} {avdd} 7.0u {avdd} {7.0u + tr} 0 7.8u 0 {7.8u + tr} {avdd})
Rt4b t4_b_s T4_B 1k
Ct4b T4_B 0 20f
Vt5 t5_s 0 PWL(0 {avdd} 1.8u {avdd} {1.8u + tr} 0 2.2u 0 {2.2u + tr} {avdd} 2.6u {avdd} {2.6u + tr} 0 3.8u 0 {3.8u + tr} {avdd} 4.6u {avdd} {4.6u + tr} 0 5.4u 0 {5.4u + tr} {avdd} 6.2u {avdd} {6.2u + tr} 0 8.6u 0 {8.6u + tr} {avdd})
Rt5 t5_s T5 1k
Ct5 T5 0 20f
Vt5b t5_b_s 0 PWL(0 0 1.8u 0 {1.8u + tr} {avdd} 2.2u {avdd} {2.2u + tr} 0 2.6u 0 {2.6u + tr} {avdd} 3.8u {avdd} {3.8u + tr} 0 4.6u 0 {4.6u + tr} {avdd} 5.4u {avdd} {5.4u + tr} 0 6.2u 0 {6.2u + tr} {avdd} 8.6u {avdd} {8.6u + tr} 0)
Rt5b t5_b_s T5_B 1k
Ct5b T5_B 0 20f
Vh h_s 0 PWL(0 {avdd} 8.6u {avdd} {8.6u + tr} 0 9.0u 0 {9.0u + tr} {avdd})
Rh h_s H 1k
Ch H 0 20f
Vhb h_b_s 0 PWL(0 0 8.6u 0 {8.6u + tr} {avdd} 9.0u {avdd} {9.0u + tr} 0)
Rhb h_b_s H_B 1k
Chb H_B 0 20f

Xamp B SUM OUT VBIAS VBN_OTA S1 S1_B S2 S2_B S3 S3_B G4 G4_B AVDD AVSS charge_amp
Xdac SUM VSTEP T0 T0_B T1 T1_B T2 T2_B T3 T3_B T4 T4_B T5 T5_B H H_B AVDD AVSS trim_dac

* loads: next stage 1 pF, comparator input 0.7 pF, wiring
Cnext OUT 0 1p
Ccmp OUT 0 0.7p
Cw_out OUT 0 100f
Cw_sum SUM 0 20f

.options reltol=1e-5
.control
set noaskquit
save v(out)
tran 0.2n 9.4u 0 1n
* slot 0 is code 32 after the transfer; slot i >= 1 ends at 1.8 us + i x 400 ns
let rd = vector(20)
let i = 0
repeat 20
  let tt = 1.79e-6 + 0.4e-6 * i
  meas tran o_rd find v(out) at=$&tt
  let rd[i] = o_rd
  let i = i + 1
end
* slots: 0:32 1:31 2:33 3:0 4:1 5:2 6:63 7:62 8:16 9:15 10:48 11:47 12:8 13:7 14:24 15:23 16:4 17:3
*        18:32 half dropped  19:32
let step = (rd[3] - rd[6]) / 63
let dnl = vector(10)
let dnl[0] = (rd[3] - rd[4]) / step - 1
let dnl[1] = (rd[4] - rd[5]) / step - 1
let dnl[2] = (rd[17] - rd[16]) / step - 1
let dnl[3] = (rd[13] - rd[12]) / step - 1
let dnl[4] = (rd[9] - rd[8]) / step - 1
let dnl[5] = (rd[15] - rd[14]) / step - 1
let dnl[6] = (rd[1] - rd[0]) / step - 1
let dnl[7] = (rd[0] - rd[2]) / step - 1
let dnl[8] = (rd[11] - rd[10]) / step - 1
let dnl[9] = (rd[7] - rd[6]) / step - 1
let codes = vector(18)
compose codes values 32 31 33 0 1 2 63 62 16 15 48 47 8 7 24 23 4 3
let inl = vector(18)
let j = 0
repeat 18
  let inl[j] = (rd[j] - (rd[3] - codes[j] * step)) / step
  let j = j + 1
end
let step_mv = step * 1e3
let dnl_max = vecmax(abs(dnl))
let inl_max = vecmax(abs(inl))
let half = (rd[18] - rd[0]) / step
let ret_uv = (rd[19] - rd[0]) * 1e6
let out32 = rd[0]
* each bit's weight in end-point steps, from code 0 to the code with that bit alone (for the model)
let w0 = (rd[3] - rd[4]) / step
let w1 = (rd[3] - rd[5]) / step
let w2 = (rd[3] - rd[16]) / step
let w3 = (rd[3] - rd[12]) / step
let w4 = (rd[3] - rd[8]) / step
let w5 = (rd[3] - rd[0]) / step
echo "trim_w0_lsb = $&w0"
echo "trim_w1_lsb = $&w1"
echo "trim_w2_lsb = $&w2"
echo "trim_w3_lsb = $&w3"
echo "trim_w4_lsb = $&w4"
echo "trim_w5_lsb = $&w5"
echo "trim_out32_v = $&out32"
echo "trim_step_mv = $&step_mv"
echo "trim_dnl_lsb = $&dnl_max"
echo "trim_inl_lsb = $&inl_max"
echo "trim_half_lsb = $&half"
echo "trim_return_uv = $&ret_uv"
.endc
.end
