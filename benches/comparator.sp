comparator: input offset and decision delay, latched as in the trim search
* INP (the charge amplifier's OUT) ramps slowly across INN (VREF = 0.9 V) and back, 0.1 mV per latch;
* the latch fires as in the search: LATCH one 100 ns cycle high, two low (a 1.8 V pulse through 50 ohm,
* a sky130_fd_sc_hd__buf_2 and the level_shifter, as in the channel). The input offset is the mean of
* the two crossings; their difference is the hysteresis (ramp step plus any memory of the last
* decision). The decision delay is taken at the upward crossing, where the overdrive is under 0.1 mV:
* the slowest decision the search meets.
* VBP_CMP comes from a pfet diode W=4 L=1 carrying 5 uA, standing in for the bias block's diode.
* OUT is driven through 100 ohm with the next stage's 1 pF on it; VREF through 100 ohm and 2 pF.
* OUTP drives the down_shifter, which drives a sky130_fd_sc_hd__buf_1 input (the logic's input cell).
* The latch regenerates within a few ns: the transient takes at most 0.5 ns steps, or the solver
* step itself decides near the threshold (doc/notes/comparator-timestep.md).
* Figures: offset_mv, abs_offset_mv, hysteresis_mv, decision_delay_ns (LATCH 50 % at the comparator
* to OUTP 50 %), cmp_delay_ns (1.8 V latch command 50 % to the 1.8 V decision 50 %), iavdd_ua (the
* comparator's own AVDD current, mean over the latch cycles).

.param vdd=3.3 dvdd=1.8 vref=0.9

VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VAVSS AVSS 0 0
VDVSS DVSS 0 0

* bias: a stand-in for the bias block's VBP_CMP diode (pfet W=4 L=1, 5 uA)
IBCMP vbp 0 5u
XMD vbp vbp AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
XCBP vbp AVDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* references and the signal
VREF vref_s 0 {vref}
RREF vref_s inn 100
XCREF inn AVSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
VINP inp_s 0 PWL(0 {vref-3m} 2.05u {vref-3m} 20.05u {vref+3m} 22.05u {vref+3m} 40.05u {vref-3m})
RINP inp_s inp 100
XCINP inp AVSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

* latch command: one cycle high, two low, through the logic's output cell and the level shifter
VLAT lat_s 0 PULSE(0 {dvdd} 1u 1n 1n 99n 300n)
RLAT lat_s lat_b 50
XBUF lat_b DVSS DVSS DVDD DVDD lat_1v8 sky130_fd_sc_hd__buf_2
XLS lat_1v8 latch latch_b DVDD DVSS AVDD AVSS level_shifter

* the comparator's own supply current is read in VCMP
VCMP AVDD avdd_cmp 0
* awake throughout (EN_B low), as through a calibration
XCMP inp inn latch latch_b AVSS outp vbp avdd_cmp AVSS comparator

XDS outp cmp AVDD AVSS DVDD DVSS down_shifter
XLOAD cmp DVSS DVSS DVDD DVDD cmp_buf sky130_fd_sc_hd__buf_1
XCL cmp_buf DVSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1

* the SR latch starts from a defined state (decision low)
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd}

.control
set num_threads=1
save v(inp) v(inn) v(latch) v(lat_1v8) v(outp) v(cmp) v(avdd) v(dvdd) i(vcmp)
tran 0.5n 41u 0 0.5n
let ha = v(avdd)[0] / 2
let hd = v(dvdd)[0] / 2
meas tran t_up when v(outp)=$&ha rise=1
meas tran t_dn when v(outp)=$&ha fall=1 from=21u
let vin = v(inp) - v(inn)
meas tran vin_up find vin at=t_up
meas tran vin_dn find vin at=t_dn
let offset_mv = (vin_up + vin_dn) / 2 * 1e3
let abs_offset_mv = abs(offset_mv)
let hysteresis_mv = (vin_up - vin_dn) * 1e3
* the latch edge that made the upward decision: latch commands start at 1 us, every 300 ns
let t_edge = 1e-6 + floor((t_up - 1e-6) / 300e-9) * 300e-9 - 5e-9
meas tran t_latch when v(latch)=$&ha rise=1 from=$&t_edge
meas tran t_cmd when v(lat_1v8)=$&hd rise=1 from=$&t_edge
meas tran t_cmp when v(cmp)=$&hd rise=1
let decision_delay_ns = (t_up - t_latch) * 1e9
let cmp_delay_ns = (t_cmp - t_cmd) * 1e9
meas tran iavdd avg i(vcmp) from=1.5u to=19u
let iavdd_ua = abs(iavdd) * 1e6
print offset_mv abs_offset_mv hysteresis_mv decision_delay_ns cmp_delay_ns iavdd_ua
.endc
.end
