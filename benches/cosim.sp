cosim: the logic in d_cosim, through the kit cells and level shifters, decides with the comparator
* Proves the chain: clock, reset and start sources (1.8 V, 1 ns edges, 50 ohm) and cal, gain4 and
* tint[13:0] held static through 50 ohm (cal and gain4 low, tint = 100: 0b00000001100100) -> ctrl_io
* (Icarus in d_cosim, kit cells at its pins) -> a level_shifter on every control, each loaded by 50 fF
* of MIM standing in for its switch gates (LATCH, LATCH_B and CMP_EN's complement drive the real
* comparator, which sleeps until the logic wakes it for the calibration; G4 drives a stand-in); the comparator
* decides between a PWL "OUT" and VREF, and its decision returns through the down_shifter to CMP.
* OUT follows what the charge amplifier would give for a pre-trim offset of +4.5 mV along the
* search's trial codes (32, 48, 40, 36, 34, 35, half unit dropped: +5.5, -26.5, -10.5, -2.5, +1.5,
* -0.5 mV), each changed 10 ns after the decision edge, so the chain must carry every decision
* right to end on code 34. The check transfer then closes S2 at edge 54 with code 33 (+3.5 mV, must
* read 1) and applies code 36 at edge 58 (-2.5 mV, must read 0): cal_err stays 0.
* Timing: clock edges at 50 ns + n x 100 ns; rst_n low for 3 us from the start, released at 3.0 us;
* edge 0 is then at 3.05 us, the latch cycles at edges 26 + 3k, the trials change at edges 27 + 3k.
* Figures: cal_cycles (rst_n release to cal_done, in 100 ns cycles, on the waveform), final_code,
* cal_sat and cal_err (0 or 1, read at 9.5 us), cmp_delay_max_ns (latch command to CMP, the slowest of the four decisions that
* change CMP), cmp_en_lead_us (CMP_EN's rise to the first latch: the comparator's time to wake, 2.6 us by
* the table), cmp_en_after and g4_after (CMP_EN and G4 at 10.0 us, 0 and 0: asleep in idle, 5 cycles
* after cal_done, x2).

.include $ROOT/spice/ctrl_io.spice
.param vdd=3.3 dvdd=1.8 vref=0.9

VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VAVSS AVSS 0 0
VDVSS DVSS 0 0

* --- clock, reset and start (1.8 V, 50 ohm)
VCLK clk_s 0 PULSE(0 {dvdd} 49.5n 1n 1n 49n 100n)
RCLK clk_s clk 50
VRST rst_s 0 PWL(0 0 2.999u 0 3.001u {dvdd})
RRST rst_s rst_n 50
VSTART start_s 0 0
RSTART start_s start 50
* cal, gain4 low; tint = 100 (bits 6, 5 and 2 high), each through 50 ohm from a 1.8 V or a 0 V source
VLO lo_s 0 0
VHI hi_s 0 {dvdd}
RCAL lo_s cal 50
RGAIN4 lo_s gain4 50
RT13 lo_s tint13 50
RT12 lo_s tint12 50
RT11 lo_s tint11 50
RT10 lo_s tint10 50
RT9 lo_s tint9 50
RT8 lo_s tint8 50
RT7 lo_s tint7 50
RT6 hi_s tint6 50
RT5 hi_s tint5 50
RT4 lo_s tint4 50
RT3 lo_s tint3 50
RT2 hi_s tint2 50
RT1 lo_s tint1 50
RT0 lo_s tint0 50

* --- the logic
XCTRL clk rst_n start cal gain4 tint13 tint12 tint11 tint10 tint9 tint8 tint7 tint6 tint5 tint4
+ tint3 tint2 tint1 tint0 cmp rst_pix sel clamp s1 s2 s3 latch t5 t4 t3 t2 t1 t0 half g4 cmp_en
+ cal_done cal_sat cal_err DVDD DVSS ctrl_io

* --- level shifters, each with a stand-in gate load
XLS_rst   rst_pix rst_h   rst_hb   DVDD DVSS AVDD AVSS level_shifter
XLS_sel   sel     sel_h   sel_hb   DVDD DVSS AVDD AVSS level_shifter
XLS_clamp clamp   clamp_h clamp_hb DVDD DVSS AVDD AVSS level_shifter
XLS_s1    s1      s1_h    s1_hb    DVDD DVSS AVDD AVSS level_shifter
XLS_s2    s2      s2_h    s2_hb    DVDD DVSS AVDD AVSS level_shifter
XLS_s3    s3      s3_h    s3_hb    DVDD DVSS AVDD AVSS level_shifter
XLS_latch latch   latch_h latch_hb DVDD DVSS AVDD AVSS level_shifter
XLS_t5    t5      t5_h    t5_hb    DVDD DVSS AVDD AVSS level_shifter
XLS_t4    t4      t4_h    t4_hb    DVDD DVSS AVDD AVSS level_shifter
XLS_t3    t3      t3_h    t3_hb    DVDD DVSS AVDD AVSS level_shifter
XLS_t2    t2      t2_h    t2_hb    DVDD DVSS AVDD AVSS level_shifter
XLS_t1    t1      t1_h    t1_hb    DVDD DVSS AVDD AVSS level_shifter
XLS_t0    t0      t0_h    t0_hb    DVDD DVSS AVDD AVSS level_shifter
XLS_half  half    half_h  half_hb  DVDD DVSS AVDD AVSS level_shifter
XLS_g4    g4      g4_h    g4_hb    DVDD DVSS AVDD AVSS level_shifter
XLS_en    cmp_en  en_h    en_hb    DVDD DVSS AVDD AVSS level_shifter
XC_rst   rst_h    AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_rstb  rst_hb   AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_sel   sel_h    AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_selb  sel_hb   AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_cl    clamp_h  AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_clb   clamp_hb AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_s1    s1_h     AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_s1b   s1_hb    AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_s2    s2_h     AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_s2b   s2_hb    AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_s3    s3_h     AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_s3b   s3_hb    AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_t5    t5_h     AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_t5b   t5_hb    AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_t4    t4_h     AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_t4b   t4_hb    AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_t3    t3_h     AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_t3b   t3_hb    AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_t2    t2_h     AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_t2b   t2_hb    AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_t1    t1_h     AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_t1b   t1_hb    AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_t0    t0_h     AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_t0b   t0_hb    AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_h     half_h   AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_hb    half_hb  AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_g4    g4_h     AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_g4b   g4_hb    AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC_en    en_h     AVSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
* the 1.8 V status outputs go to the chip's logic: a kit input cell each
XL_done cal_done DVSS DVSS DVDD DVDD done_in sky130_fd_sc_hd__buf_1
XL_sat  cal_sat  DVSS DVSS DVDD DVDD sat_in  sky130_fd_sc_hd__buf_1
XC_done done_in DVSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC_sat  sat_in  DVSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XL_err  cal_err  DVSS DVSS DVDD DVDD err_in  sky130_fd_sc_hd__buf_1
XC_err  err_in  DVSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1

* --- the decision: VBP_CMP from a stand-in for the bias block's pfet diode (W=4 L=1, 5 uA)
IBCMP vbp 0 5u
XMD vbp vbp AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
XCBP vbp AVDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
VREF vref_s 0 {vref}
RREF vref_s inn 100
XCREF inn AVSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
* OUT: trials change at 5.75, 6.05, 6.35, 6.65, 6.95 us (edges 27 + 3k), 10 ns later, 20 ns ramps
VOUT out_s 0 PWL(0 {vref+5.5m} 5.76u {vref+5.5m} 5.78u {vref-26.5m} 6.06u {vref-26.5m} 6.08u {vref-10.5m}
+ 6.36u {vref-10.5m} 6.38u {vref-2.5m} 6.66u {vref-2.5m} 6.68u {vref+1.5m} 6.96u {vref+1.5m} 6.98u {vref-0.5m}
+ 7.26u {vref-0.5m} 7.28u {vref+0.5m} 8.46u {vref+0.5m} 8.48u {vref+3.5m} 8.86u {vref+3.5m}
+ 8.88u {vref-2.5m} 9.26u {vref-2.5m} 9.28u {vref+0.5m})
ROUT out_s out 100
XCOUT out AVSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
XCMP out inn latch_h latch_hb en_hb cmp_h vbp AVDD AVSS comparator
XDS cmp_h cmp AVDD AVSS DVDD DVSS down_shifter

* the SR latch starts reset: .ic holds it through the operating point, where a .nodeset is a hint
* that the operating point may leave (q came up high at ss once the preamplifier's inputs were switched)
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

.control
set num_threads=1
save v(rst_n) v(cal_done) v(cal_sat) v(cal_err) v(latch) v(cmp) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(dvdd)
save v(cmp_en) v(g4)
tran 0.5n 10.1u 0 0.5n
let hd = v(dvdd)[0] / 2
meas tran t_rel when v(rst_n)=$&hd rise=1
meas tran t_done when v(cal_done)=$&hd rise=1
let cal_cycles = (t_done - t_rel) / 100e-9
meas tran b5 find v(t5) at=9.5u
meas tran b4 find v(t4) at=9.5u
meas tran b3 find v(t3) at=9.5u
meas tran b2 find v(t2) at=9.5u
meas tran b1 find v(t1) at=9.5u
meas tran b0 find v(t0) at=9.5u
meas tran sat find v(cal_sat) at=9.5u
meas tran err find v(cal_err) at=9.5u
let final_code = 32*(b5 gt hd) + 16*(b4 gt hd) + 8*(b3 gt hd) + 4*(b2 gt hd) + 2*(b1 gt hd) + (b0 gt hd)
let cal_sat = sat gt hd
let cal_err = err gt hd
* decision delay: latch command (1.8 V) to CMP, at the decisions that change CMP (1, 0, -, -, 1, 0)
meas tran tl1 when v(latch)=$&hd rise=1
meas tran tl2 when v(latch)=$&hd rise=2
meas tran tl5 when v(latch)=$&hd rise=5
meas tran tl6 when v(latch)=$&hd rise=6
meas tran tc1 when v(cmp)=$&hd rise=1
meas tran tc2 when v(cmp)=$&hd fall=1
meas tran tc5 when v(cmp)=$&hd rise=2
meas tran tc6 when v(cmp)=$&hd fall=2
let dl = vector(4)
let dl[0] = tc1 - tl1
let dl[1] = tc2 - tl2
let dl[2] = tc5 - tl5
let dl[3] = tc6 - tl6
let cmp_delay_max_ns = vecmax(dl) * 1e9
* the comparator awake from the calibration's first edge: CMP_EN's rise to the first latch; asleep after
meas tran t_en when v(cmp_en)=$&hd rise=1
let cmp_en_lead_us = (tl1 - t_en) * 1e6
meas tran en_end find v(cmp_en) at=10.0u
meas tran g4_end find v(g4) at=10.0u
let cmp_en_after = en_end gt hd
let g4_after = g4_end gt hd
print cal_cycles final_code cal_sat cal_err cmp_delay_max_ns cmp_en_lead_us cmp_en_after g4_after
.endc
.end
