* ctia_loop: phase margin of the pixel CTIA loop in its reset and integrate phases
*
* Method: the return ratio of M1's transconductance, by double injection. Two AC runs inject 1 A into
* PD and then into the CTIA output CTO (reached by its inner name xpix.CTO), with every load of the
* real loop in place: photodiode (100 fF), reset switches, Cint, CL, follower, column wire, clamp and
* sink. From the two runs' node voltages the 2x2 impedance matrix Z of the loop at (PD, CTO) gives
* Y = inv(Z); the non-reciprocal part of Y, G = Y(CTO,PD) - Y(PD,CTO), is M1's forward
* transconductance (gm and its transcapacitance). Removing G leaves the dead network Yd, and the
* loop gain broken at M1 is T = G * Zd(PD,CTO) = -G * Y(PD,CTO) / (Y(PD,PD) * Y(CTO,CTO) - Y(PD,CTO)^2).
* Phase margin = 180 deg + phase(T) where |T| = 1.
*
* Phases (each at its own operating point), printed as pm_phaseN_deg, fu_phaseN_hz, t_dc_phaseN:
*   1 reset    reset TG closed, clamp closed, 4 nA of light
*   2 start    reset open, clamp open, no light: CTO at the reset level
*   3 top      reset open, clamp open, 1 nA of light: CTO 1 V above the reset level
* With the reset open PD has no DC path; 1 Gohm from CTO to PD (switch leakage made explicit, corner
* at 2.6 kHz, far below the loop's crossing near 1 MHz) gives the loop a defined operating point,
* and the light's DC current through it sets CTO = PD + Iph * 1 Gohm. B gets 1 Gohm to VCDS likewise.

.param avdd={vdd}
* gain: 0 x2 (default), 1 x4 (signoff's --at gain4=1): the clamp takes VCDS4, B carries 2 pF of C1
.param gain4=0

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

* photodiode model: 100 fF, light pulled out of PD
Cpd PD DETCOM 100f
Iph PD DETCOM dc 4n

* AVDD-level controls through 1 kohm, standing in for the level shifters' outputs (static here)
Vrst rst_s 0 dc {avdd}
Rrst rst_s RST 1k
Vrstb rstb_s 0 dc 0
Rrstb rstb_s RST_B 1k
Vsel sel_s 0 dc {avdd}
Rsel sel_s SEL 1k
Vselb selb_s 0 dc 0
Rselb selb_s SEL_B 1k
Vcl cl_s 0 dc {avdd}
Rcl cl_s CLAMP 1k
Vclb clb_s 0 dc 0
Rclb clb_s CLAMP_B 1k
Vg4 g4_s 0 dc {gain4*avdd}
Rg4 g4_s G4 1k
Vg4b g4b_s 0 dc {(1 - gain4)*avdd}
Rg4b g4b_s G4_B 1k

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
* the charge amplifier's C1 (1 pF MIM) on B; in x4 C1 with C1x, 2 pF (a MIM of sqrt(2) the side)
.param wc1={22.2*sqrt(1 + gain4)}
XC1 B AVSS sky130_fd_pr__cap_mim_m3_1 W={wc1} L={wc1} MF=1
Rbdc B VCDS 1g

* DC path for the integrate phases (see above)
Rleak xpix.CTO PD 1g

* the two injections (AC only)
Iinj_p 0 PD dc 0 ac 0
Iinj_c 0 xpix.CTO dc 0 ac 0

.control
set noaskquit
let pm_all = vector(3)
let fu_all = vector(3)
let k = 0
op
let av = v(avdd)
set avs = "$&av"
foreach phase 1 2 3
  if $phase = 1
    alter vrst dc = $avs
    alter vrstb dc = 0
    alter vcl dc = $avs
    alter vclb dc = 0
    alter iph dc = 4n
  end
  if $phase = 2
    alter vrst dc = 0
    alter vrstb dc = $avs
    alter vcl dc = 0
    alter vclb dc = $avs
    alter iph dc = 0
  end
  if $phase = 3
    alter iph dc = 1n
  end
  op
  let vpd_op = v(pd)
  let vcto_op = v(xpix.cto)
  echo "op of phase $phase: pd $&vpd_op cto $&vcto_op"
  alter @iinj_p[acmag] = 1
  alter @iinj_c[acmag] = 0
  ac dec 40 10 1g
  set p1 = $curplot
  alter @iinj_p[acmag] = 0
  alter @iinj_c[acmag] = 1
  ac dec 40 10 1g
  let vp1 = {$p1}.v(pd)
  let vc1 = {$p1}.v(xpix.cto)
  let vp2 = v(pd)
  let vc2 = v(xpix.cto)
  let det = vp1*vc2 - vp2*vc1
  let y00 = vc2/det
  let y01 = -vp2/det
  let y10 = -vc1/det
  let y11 = vp1/det
  let g = y10 - y01
  let tl = -g*y01/(y00*y11 - y01*y01)
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  meas ac fu when tmag=1 fall=1
  meas ac ph_u find tph at=fu
  let pm = 180 + ph_u
  let tdc = tmag[0]
  echo "pm_phase{$phase}_deg = $&pm"
  echo "fu_phase{$phase}_hz = $&fu"
  echo "t_dc_phase$phase = $&tdc"
  let pm_all[k] = pm
  let k = k + 1
end
let pmin = vecmin(pm_all)
echo "phase_margin_deg = $&pmin"
.endc
.end
