level_shifter and down_shifter: delays, edges and levels at the corner
* The level shifter's input comes from a sky130_fd_sc_hd__buf_2 on DVDD, as in the channel, driven
* by a 1.8 V pulse through 50 ohm with 1 ns edges. Its outputs each drive 100 fF of MIM, standing in
* for the gates of a switch and their wire. The down shifter takes the level shifter's Y (an AVDD
* swing, as the comparator's output) and drives a sky130_fd_sc_hd__buf_1 input on DVDD.
* Figures: delay_rise_ns, delay_fall_ns (A 50 % -> Y 50 %), delay_b_rise_ns, delay_b_fall_ns (Y_B),
* edge_rise_ns, edge_fall_ns (Y, 10-90 %), y_high_v, y_low_v, yb_high_v, yb_low_v (settled levels),
* down_rise_ns, down_fall_ns (Y 50 % -> down shifter output 50 %), down_high_v, down_low_v,
* iavdd_static_na (AVDD current with the shifters at rest, from the transient).

.param vdd=3.3 dvdd=1.8

VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VAVSS AVSS 0 0
VDVSS DVSS 0 0

* 1.8 V stimulus: 200 ns high, 300 ns period, 1 ns edges, through 50 ohm into a kit buffer
VIN in_s 0 PULSE(0 {dvdd} 100n 1n 1n 200n 400n)
RIN in_s in_b 50
XBUF in_b DVSS DVSS DVDD DVDD a sky130_fd_sc_hd__buf_2

XLS a y y_b DVDD DVSS AVDD AVSS level_shifter
XCY  y   AVSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCYB y_b AVSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

XDS y ylo AVDD AVSS DVDD DVSS down_shifter
XLOAD ylo DVSS DVSS DVDD DVDD ylo_buf sky130_fd_sc_hd__buf_1
XCL ylo_buf DVSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1

.control
set num_threads=1
save v(a) v(y) v(y_b) v(ylo) v(avdd) v(dvdd) i(vavdd)
tran 20p 900n
let hd = v(dvdd)[0] / 2
let ha = v(avdd)[0] / 2
let a10 = v(avdd)[0] * 0.1
let a90 = v(avdd)[0] * 0.9
meas tran delay_rise trig v(a) val=$&hd rise=1 targ v(y) val=$&ha rise=1
meas tran delay_fall trig v(a) val=$&hd fall=1 targ v(y) val=$&ha fall=1
meas tran delay_b_fall trig v(a) val=$&hd rise=1 targ v(y_b) val=$&ha fall=1
meas tran delay_b_rise trig v(a) val=$&hd fall=1 targ v(y_b) val=$&ha rise=1
meas tran edge_r trig v(y) val=$&a10 rise=1 targ v(y) val=$&a90 rise=1
meas tran edge_f trig v(y) val=$&a90 fall=1 targ v(y) val=$&a10 fall=1
meas tran down_r trig v(y) val=$&ha rise=1 targ v(ylo) val=$&hd rise=1
meas tran down_f trig v(y) val=$&ha fall=1 targ v(ylo) val=$&hd fall=1
meas tran y_high_v avg v(y) from=250n to=300n
meas tran y_low_v avg v(y) from=450n to=500n
meas tran yb_high_v avg v(y_b) from=450n to=500n
meas tran yb_low_v avg v(y_b) from=250n to=300n
meas tran down_high_v avg v(ylo) from=250n to=300n
meas tran down_low_v avg v(ylo) from=450n to=500n
meas tran iavdd_static avg i(vavdd) from=450n to=500n
let delay_rise_ns = delay_rise * 1e9
let delay_fall_ns = delay_fall * 1e9
let delay_b_rise_ns = delay_b_rise * 1e9
let delay_b_fall_ns = delay_b_fall * 1e9
let edge_rise_ns = edge_r * 1e9
let edge_fall_ns = edge_f * 1e9
let down_rise_ns = down_r * 1e9
let down_fall_ns = down_f * 1e9
let iavdd_static_na = abs(iavdd_static) * 1e9
print delay_rise_ns delay_fall_ns delay_b_rise_ns delay_b_fall_ns edge_rise_ns edge_fall_ns
print down_rise_ns down_fall_ns iavdd_static_na
.endc
.end
