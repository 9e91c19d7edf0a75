* pixel_rise: the front end's climb to its reset level after power-up, for the model's PIX_RISE_*
*
* Bias bank -> ctia_pixel (held in reset, selected) -> column wire (4-section RC, 2 kohm / 2 pF) ->
* cds_clamp (clamp closed) -> 1 pF on B, as benches/pixel.sp; the supplies, references and the 5 uA
* bias current ramp from 0 over 1 us as in the whole-channel fixture (benches/common/fixture.spice).
* The pixel climbs to its reset level through its load only once the bias bank's filters have
* settled (R3), which is what an early release of rst_n meets: the climb is slew-limited (the load's
* current into the CTIA's output capacitance), then settles with a short tail. The deck writes the
* CTIA output from 0 to 30 us (rise.txt); the model bench (arclume/bench/model.py) fits the model's
* PIX_RISE_* parameters to it: the climb's size, its start and slew, and the tail's time constant.
.param avdd={vdd}
.param tramp=1u
* gain: 0 x2 (default), 1 x4 (--at gain4=1): the clamp takes VCDS4, B carries 2 pF of C1
.param gain4=0

* supplies: 1 ohm source, 1 nF decoupling, ramping as the fixture's
Vavdd avdd_s 0 PWL(0 0 {tramp} {avdd})
Ravdd avdd_s AVDD 1
Cavdd AVDD 0 1n
Vavss AVSS 0 0

* references through 100 ohm and 100 pF, ramping with the supplies
Vpix vpix_s 0 PWL(0 0 {tramp} 0.45)
Rpix vpix_s VPIX 100
Cpix VPIX 0 100p
Vcds vcds_s 0 PWL(0 0 {tramp} 1.088)
Rcds vcds_s VCDS 100
Ccds VCDS 0 100p
Vcds4 vcds4_s 0 PWL(0 0 {tramp} 1.193)
Rcds4 vcds4_s VCDS4 100
Ccds4 VCDS4 0 100p
Vdet vdet_s 0 PWL(0 0 {tramp} 1.0)
Rdet vdet_s DETCOM 100
Cdet DETCOM 0 100p

* 5 uA bias current, 100 Mohm source, ramping with the supplies
Ib AVDD IBIAS PWL(0 0 {tramp} 5u)
Rib AVDD IBIAS 100meg

* photodiode, dark
Cpd PD DETCOM 100f

* AVDD-level controls through 1 kohm (the level shifters' outputs follow AVDD during the ramp):
* reset, select and clamp on; G4 and G4_B from gain4
Brst rst_s 0 V = v(AVDD)
Rrst rst_s RST 1k
Vrstb RST_B 0 0
Bsel sel_s 0 V = v(AVDD)
Rsel sel_s SEL 1k
Vselb SEL_B 0 0
Bcl cl_s 0 V = v(AVDD)
Rcl cl_s CLAMP 1k
Vclb CLAMP_B 0 0
Bg4 g4_s 0 V = {gain4}*v(AVDD)
Rg4 g4_s G4 1k
Bg4b g4b_s 0 V = {1 - gain4}*v(AVDD)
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
* in x4 C1 with C1x, 2 pF (a MIM of sqrt(2) the side)
.param wc1={22.2*sqrt(1 + gain4)}
XC1 B AVSS sky130_fd_pr__cap_mim_m3_1 W={wc1} L={wc1} MF=1

.options method=gear
.control
set noaskquit
save v(xpix.CTO) v(COL)
tran 10n 30u 0 20n
meas tran cto_final_v find v(xpix.CTO) at=30u
meas tran col_final_v find v(COL) at=30u
set wr_singlescale
set wr_vecnames
wrdata rise.txt v(xpix.CTO)
.endc
.end
