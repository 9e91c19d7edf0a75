* ota_loop: phase margin of the charge amplifier's loop in its reset and amplify phases
*
* Device: charge_amp (ota, C1, C2, S1-S3, C1x and the mode switches) with trim_dac on SUM, biased by the
* bias block. Gain: .param gain4 (0: x2, default; 1: x4, signoff's --at gain4=1); B sits at VCDS in x2,
* at VCDS4 in x4.
* Load on OUT: next stage 1 pF, the comparator cell asleep (as in every frame: its input cut off, the
* lightest load OUT has), wiring 0.1 pF; wiring on SUM 20 fF, on B 50 fF.
*
* Method: the return ratio of the OTA's transconductance, by double injection at the loop's two
* ends, SUM (the OTA's input INN) and OUT (its output). Two AC runs inject 1 A into SUM and then into
* OUT with everything of the real loop in place. The runs' node voltages give the loop's 2x2
* impedance matrix Z at (SUM, OUT) and Y = inv(Z). Passive parts are reciprocal, so the
* non-reciprocal part G = Y(OUT,SUM) - Y(SUM,OUT) is the OTA's forward transadmittance, mirror pole
* included; without it the dead network Yd is left, and the loop broken at the OTA's output source is
* T = G * Zd(SUM,OUT) = -G * Y(SUM,OUT) / (Y(SUM,SUM) * Y(OUT,OUT) - Y(SUM,OUT)^2).
* Phase margin = 180 deg + phase(T) where |T| = 1.
*
* Phases (each at its own operating point), printed as pm_<phase>_deg, fu_<phase>_mhz, t_dc_<phase>_db:
*   reset  S1, S3 closed, S2 open: unity feedback through S3, C1 on SUM to B
*   dark   S2 closed, S1, S3 open: beta = C2/(C1 + C2 + Ctrim + Cin + Cp); OUT at 0.9 V
*   top    as dark, OUT at 2.3 V (dark + 1.4 V)
* With S3 open SUM has no DC path; 1 Gohm from OUT to SUM (switch leakage made explicit: its corner
* with C2 is at 0.3 Hz, far below the loop's crossing near 10 MHz) gives the loop an operating point,
* and a DC current through it from the SUM injector sets OUT = SUM - Idc * 1 Gohm.
* Trim at rest (code 32, half unit at VSTEP). Controls are static AVDD levels through 1 kohm,
* standing in for the level shifters' outputs.

.param avdd={vdd}
.param gain4=0
* B at the dark level of an ideal gain: (VREF + VBIAS)/2 in x2, (VREF + 3 VBIAS)/4 in x4
.param vbias=1.30 vcds=1.10 vcds4=1.20 vstep=0.193 vref=0.9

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

* B: the clamp node, VCDS (VCDS4 in x4) through the clamp gate's ~1 kohm, Cc ~8 pF to the column
Vvb vb_s 0 {vcds + gain4*(vcds4 - vcds)}
Rvb vb_s B 1k
Ccc B 0 8p
Cw_b B 0 50f

* 5 uA bias current from a source with 20 Mohm output resistance
Ib AVDD IBIAS 5u
Rib AVDD IBIAS 20meg
Xbias IBIAS VBP VBN_COL VBN_OTA VBP_CMP AVDD AVSS bias

* switch controls (AVDD level through 1 kohm, 20 fF of wiring each)
Vs1 s1_s 0 dc {avdd}
Rs1 s1_s S1 1k
Cs1 S1 0 20f
Vs1b s1b_s 0 dc 0
Rs1b s1b_s S1_B 1k
Cs1b S1_B 0 20f
Vs2 s2_s 0 dc 0
Rs2 s2_s S2 1k
Cs2 S2 0 20f
Vs2b s2b_s 0 dc {avdd}
Rs2b s2b_s S2_B 1k
Cs2b S2_B 0 20f
Vs3 s3_s 0 dc {avdd}
Rs3 s3_s S3 1k
Cs3 S3 0 20f
Vs3b s3b_s 0 dc 0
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

* DC path with S3 open (see above)
Rleak OUT SUM 1g

* the two injections; the SUM injector also carries the DC current that places OUT
Iinj_s 0 SUM dc 0 ac 0
Iinj_o 0 OUT dc 0 ac 0

.control
set noaskquit
let pm_all = vector(3)
let k = 0
op
let av = v(avdd)
set avs = "$&av"
foreach phase 1 2 3
  if $phase = 1
    set pname = reset
    alter vs1 dc = $avs
    alter vs1b dc = 0
    alter vs2 dc = 0
    alter vs2b dc = $avs
    alter vs3 dc = $avs
    alter vs3b dc = 0
    alter iinj_s dc = 0
  end
  if $phase = 2
    set pname = dark
    alter vs1 dc = 0
    alter vs1b dc = $avs
    alter vs2 dc = $avs
    alter vs2b dc = 0
    alter vs3 dc = 0
    alter vs3b dc = $avs
    alter iinj_s dc = 0.4n
  end
  if $phase = 3
    set pname = top
    alter iinj_s dc = -1.0n
  end
  op
  let vsum_op = v(sum)
  let vout_op = v(out)
  echo "op of phase $pname: sum $&vsum_op out $&vout_op"
  alter @iinj_s[acmag] = 1
  alter @iinj_o[acmag] = 0
  ac dec 40 1k 1g
  set p1 = $curplot
  alter @iinj_s[acmag] = 0
  alter @iinj_o[acmag] = 1
  ac dec 40 1k 1g
  let zss = {$p1}.v(sum)
  let zos = {$p1}.v(out)
  let zso = v(sum)
  let zoo = v(out)
  let det = zss*zoo - zso*zos
  let yss = zoo/det
  let yso = -zso/det
  let yos = -zos/det
  let yoo = zss/det
  let g = yos - yso
  let tl = -g*yso/(yss*yoo - yso*yso)
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  meas ac fu when tmag=1 fall=1
  meas ac ph_u find tph at=fu
  let pm = 180 + ph_u
  let fu_mhz = fu/1e6
  let tdc = db(tmag[40])
  echo "pm_{$pname}_deg = $&pm"
  echo "fu_{$pname}_mhz = $&fu_mhz"
  echo "t_dc_{$pname}_db = $&tdc"
  let pm_all[k] = pm
  let k = k + 1
end
let pmin = vecmin(pm_all)
echo "phase_margin_deg = $&pmin"
.endc
.end
