trim_dac_block: DNL of the trim DAC from the charge each bit moves onto SUM
*
* Device: trim_dac alone (extracted layout under signoff run, schematic under --schematic).
* SUM is held at the charge amplifier's virtual-ground level (VBIAS = 1.30 V) by a bench source
* through 100 ohm, standing for the closed loop's low impedance at SUM. VSTEP = 0.193 V (the channel's) comes
* through 100 ohm with 100 pF of decoupling, as in the channel.
* Every plate starts on AVSS (Tk_B high). Every 200 ns one more plate net is switched to VSTEP,
* bits 0 to 5 and then the half unit: Tk_B falls, and 5 ns later Tk rises (break before make).
* The controls are AVDD-level PWL sources with 2 ns edges through 1 kohm and 20 fF, standing for the
* level shifters' outputs. The charge each net moves onto SUM is the integral of the current
* through the 100 ohm over its 200 ns slot (the plate settles within a few ns).
* With SUM held, the charges add: code c moves Q(c) = sum over its set bits of q_k. Figures:
*   trim_dnl_lsb  worst |DNL| over the 63 transitions of the 64 codes, end-point step Q(63)/63
*   trim_inl_lsb  worst |INL| against the end-point line
*   half_lsb      the half unit's charge in steps
*   step_fc       the step's charge in fC; cu_ff the step's capacitance (step charge / VSTEP)

.param avdd={vdd}
.param vsum=1.30 vstep=0.193 tr=2n

Vavdd AVDD 0 {avdd}
Vavss AVSS 0 0

* SUM held through 100 ohm; the charge meter is this source's current
Vsum sum_s 0 {vsum}
Rsum sum_s SUM 100

* VSTEP reference through 100 ohm and its decoupling
Vvstep vstep_s 0 {vstep}
Rvstep vstep_s VSTEP 100
Cvstep VSTEP 0 100p

* controls: net j (0..5 = bits, 6 = half unit) switches at tj = 200 ns + j x 200 ns
Vt0b t0b_s 0 PWL(0 {avdd} 200n {avdd} {200n + tr} 0)
Rt0b t0b_s T0_B 1k
Ct0b T0_B 0 20f
Vt0 t0_s 0 PWL(0 0 205n 0 {205n + tr} {avdd})
Rt0 t0_s T0 1k
Ct0 T0 0 20f
Vt1b t1b_s 0 PWL(0 {avdd} 400n {avdd} {400n + tr} 0)
Rt1b t1b_s T1_B 1k
Ct1b T1_B 0 20f
Vt1 t1_s 0 PWL(0 0 405n 0 {405n + tr} {avdd})
Rt1 t1_s T1 1k
Ct1 T1 0 20f
Vt2b t2b_s 0 PWL(0 {avdd} 600n {avdd} {600n + tr} 0)
Rt2b t2b_s T2_B 1k
Ct2b T2_B 0 20f
Vt2 t2_s 0 PWL(0 0 605n 0 {605n + tr} {avdd})
Rt2 t2_s T2 1k
Ct2 T2 0 20f
Vt3b t3b_s 0 PWL(0 {avdd} 800n {avdd} {800n + tr} 0)
Rt3b t3b_s T3_B 1k
Ct3b T3_B 0 20f
Vt3 t3_s 0 PWL(0 0 805n 0 {805n + tr} {avdd})
Rt3 t3_s T3 1k
Ct3 T3 0 20f
Vt4b t4b_s 0 PWL(0 {avdd} 1000n {avdd} {1000n + tr} 0)
Rt4b t4b_s T4_B 1k
Ct4b T4_B 0 20f
Vt4 t4_s 0 PWL(0 0 1005n 0 {1005n + tr} {avdd})
Rt4 t4_s T4 1k
Ct4 T4 0 20f
Vt5b t5b_s 0 PWL(0 {avdd} 1200n {avdd} {1200n + tr} 0)
Rt5b t5b_s T5_B 1k
Ct5b T5_B 0 20f
Vt5 t5_s 0 PWL(0 0 1205n 0 {1205n + tr} {avdd})
Rt5 t5_s T5 1k
Ct5 T5 0 20f
Vhb hb_s 0 PWL(0 {avdd} 1400n {avdd} {1400n + tr} 0)
Rhb hb_s H_B 1k
Chb H_B 0 20f
Vh h_s 0 PWL(0 0 1405n 0 {1405n + tr} {avdd})
Rh h_s H 1k
Ch H 0 20f

Xdac SUM VSTEP T0 T0_B T1 T1_B T2 T2_B T3 T3_B T4 T4_B T5 T5_B H H_B AVDD AVSS trim_dac

.options reltol=1e-5 abstol=1e-15 chgtol=1e-18
.control
set noaskquit
save i(vsum) v(vstep)
tran 0.1n 1.6u 0 0.5n
* charge of net j over its slot, tj - 20 ns to tj + 180 ns
let q = vector(7)
let j = 0
repeat 7
  let ta = 180e-9 + 200e-9 * j
  let tb = ta + 200e-9
  meas tran qj integ i(vsum) from=$&ta to=$&tb
  let q[j] = qj
  let j = j + 1
end
* Q(c) for the 64 codes, bit k weighing q[k]
let w = vector(6)
compose w values 1 2 4 8 16 32
let qc = vector(64) * 0
let c = 0
repeat 64
  let k = 0
  repeat 6
    let b = floor(c / w[k]) - 2 * floor(c / (2 * w[k]))
    let qc[c] = qc[c] + b * q[k]
    let k = k + 1
  end
  let c = c + 1
end
let step = (qc[63] - qc[0]) / 63
let dnl = vector(63)
let inl = vector(64)
let c = 0
repeat 63
  let dnl[c] = (qc[c + 1] - qc[c]) / step - 1
  let c = c + 1
end
let c = 0
repeat 64
  let inl[c] = (qc[c] - qc[0]) / step - c
  let c = c + 1
end
let dnl_max = vecmax(abs(dnl))
let inl_max = vecmax(abs(inl))
let half = q[6] / step
meas tran vst find v(vstep) at=1.59e-6
let step_fc = abs(step) * 1e15
let cu_ff = abs(step) / vst * 1e15
echo "trim_dnl_lsb = $&dnl_max"
echo "trim_inl_lsb = $&inl_max"
echo "half_lsb = $&half"
echo "step_fc = $&step_fc"
echo "cu_ff = $&cu_ff"
.endc
.end
