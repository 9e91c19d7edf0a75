level_shifter_block: the level shifter alone, its delays and levels at the corner
* The shifter as the channel drives it: its input from a sky130_fd_sc_hd__buf_2 on DVDD, fed a 1.8 V
* pulse through 50 ohm with 1 ns edges; each output loaded by 100 fF of MIM, standing in for the gates
* of a switch and their wire. AVDD and DVDD are the corner's (vdd, dvdd); a row may set avdd apart
* (.param avdd, e.g. 3.6 V with DVDD 1.62 V, the shifter's hardest pairing: strong cross-coupled
* pfets against a weakly driven pull-down).
* Figures (ns, A 50 % -> output 50 %): delay_rise_ns, delay_fall_ns (Y), delay_b_rise_ns,
* delay_b_fall_ns (Y_B), delay_max_ns (the worst of the four); skew_ns (the worst |Y - Y_B| crossing
* time difference of one input edge); y_high_v, y_low_v (settled levels of Y, V);
* iavdd_static_na (AVDD current at rest).

.param avdd={vdd}

VAVDD AVDD 0 {avdd}
VDVDD DVDD 0 {dvdd}
VAVSS AVSS 0 0
VDVSS DVSS 0 0

VIN in_s 0 PULSE(0 {dvdd} 100n 1n 1n 200n 400n)
RIN in_s in_b 50
XBUF in_b DVSS DVSS DVDD DVDD a sky130_fd_sc_hd__buf_2

XLS a y y_b DVDD DVSS AVDD AVSS level_shifter
XCY  y   AVSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCYB y_b AVSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

.control
set num_threads=1
save v(a) v(y) v(y_b) i(vavdd) v(avdd) v(dvdd)
tran 20p 500n
let hd = v(dvdd)[0] / 2
let ha = v(avdd)[0] / 2
meas tran td_r trig v(a) val=$&hd rise=1 targ v(y) val=$&ha rise=1
meas tran td_f trig v(a) val=$&hd fall=1 targ v(y) val=$&ha fall=1
meas tran tdb_f trig v(a) val=$&hd rise=1 targ v(y_b) val=$&ha fall=1
meas tran tdb_r trig v(a) val=$&hd fall=1 targ v(y_b) val=$&ha rise=1
meas tran y_high_v avg v(y) from=250n to=300n
meas tran y_low_v avg v(y) from=450n to=500n
meas tran iavdd_static avg i(vavdd) from=450n to=500n
let delay_rise_ns = td_r * 1e9
let delay_fall_ns = td_f * 1e9
let delay_b_rise_ns = tdb_r * 1e9
let delay_b_fall_ns = tdb_f * 1e9
let delay_max_ns = max(max(delay_rise_ns, delay_fall_ns), max(delay_b_rise_ns, delay_b_fall_ns))
let skew_ns = max(abs(delay_rise_ns - delay_b_fall_ns), abs(delay_fall_ns - delay_b_rise_ns))
let iavdd_static_na = abs(iavdd_static) * 1e9
print delay_rise_ns delay_fall_ns delay_b_rise_ns delay_b_fall_ns delay_max_ns skew_ns
print y_high_v y_low_v iavdd_static_na
.endc
.end
