* ctrl_io -- the logic (arclume_ctrl, SystemVerilog) in a bench: Icarus inside ngspice through d_cosim.
*
* Inputs (1.8 V nets): each one loads a sky130_fd_sc_hd__buf_1 on DVDD, as the logic's input cell
* would; an adc_bridge reads that cell's output at half of 1.8 V. Outputs: a dac_bridge with
* 0.3 ns edges (a flip-flop's output edge) drives a sky130_fd_sc_hd__buf_2 on DVDD/DVSS, and that
* kit cell drives the port at DVDD (the bridge's 1.8 V only switches that cell): no bridge drives an
* analog block. The kit cells come from the kit's SPICE: signoff supplies every sky130_fd_sc_hd cell
* that a deck reaches, so nothing of the kit is copied here.
*
* The logic is build/logic/arclume_ctrl.vvp (make logic). signoff expands $ROOT in this file and
* links the .vvp into each run folder, so the path works at every corner and sample.
* The d_cosim ports follow the module's port order (inputs, then outputs; buses MSB first): clk rst_n
* start cal gain4 tint[13:0] cmp; rst_pix sel clamp s1 s2 s3 latch trim[5:0] half g4 cmp_en cal_done
* cal_sat cal_err. cal and gain4 are asynchronous pins (the logic synchronises them); tint is static
* between frames (read at a frame's first edge).
* The outputs change 1 ns after the clock edge (a flip-flop's clock-to-output and its buffer).
* d_cosim cannot take back an input that it has passed to Icarus: when ngspice rejects the timestep
* that held a clock edge, the edge reaches Icarus twice. So the .vvp is the controller behind a clock
* guard (tests/logic/arclume_ctrl_cosim.sv) that drops a clock change within 10 ns of the last one;
* a deck that holds this file keeps its transient's largest step at 5 ns or less, so that a replayed
* edge falls inside that window (doc/notes/cosim-double-clock-edge.md).

.subckt ctrl_io CLK RST_N START CAL GAIN4 TINT13 TINT12 TINT11 TINT10 TINT9 TINT8 TINT7 TINT6 TINT5
+ TINT4 TINT3 TINT2 TINT1 TINT0 CMP RST_PIX SEL CLAMP S1 S2 S3 LATCH TRIM5 TRIM4 TRIM3 TRIM2 TRIM1
+ TRIM0 HALF G4 CMP_EN CAL_DONE CAL_SAT CAL_ERR DVDD DVSS

* --- inputs: a kit input cell each, then the bridge
Xi_clk     CLK     DVSS DVSS DVDD DVDD clk_c     sky130_fd_sc_hd__buf_1
Xi_rst_n   RST_N   DVSS DVSS DVDD DVDD rst_n_c   sky130_fd_sc_hd__buf_1
Xi_start   START   DVSS DVSS DVDD DVDD start_c   sky130_fd_sc_hd__buf_1
Xi_cal     CAL     DVSS DVSS DVDD DVDD cal_c     sky130_fd_sc_hd__buf_1
Xi_gain4   GAIN4   DVSS DVSS DVDD DVDD gain4_c   sky130_fd_sc_hd__buf_1
Xi_tint13  TINT13  DVSS DVSS DVDD DVDD tint13_c  sky130_fd_sc_hd__buf_1
Xi_tint12  TINT12  DVSS DVSS DVDD DVDD tint12_c  sky130_fd_sc_hd__buf_1
Xi_tint11  TINT11  DVSS DVSS DVDD DVDD tint11_c  sky130_fd_sc_hd__buf_1
Xi_tint10  TINT10  DVSS DVSS DVDD DVDD tint10_c  sky130_fd_sc_hd__buf_1
Xi_tint9   TINT9   DVSS DVSS DVDD DVDD tint9_c   sky130_fd_sc_hd__buf_1
Xi_tint8   TINT8   DVSS DVSS DVDD DVDD tint8_c   sky130_fd_sc_hd__buf_1
Xi_tint7   TINT7   DVSS DVSS DVDD DVDD tint7_c   sky130_fd_sc_hd__buf_1
Xi_tint6   TINT6   DVSS DVSS DVDD DVDD tint6_c   sky130_fd_sc_hd__buf_1
Xi_tint5   TINT5   DVSS DVSS DVDD DVDD tint5_c   sky130_fd_sc_hd__buf_1
Xi_tint4   TINT4   DVSS DVSS DVDD DVDD tint4_c   sky130_fd_sc_hd__buf_1
Xi_tint3   TINT3   DVSS DVSS DVDD DVDD tint3_c   sky130_fd_sc_hd__buf_1
Xi_tint2   TINT2   DVSS DVSS DVDD DVDD tint2_c   sky130_fd_sc_hd__buf_1
Xi_tint1   TINT1   DVSS DVSS DVDD DVDD tint1_c   sky130_fd_sc_hd__buf_1
Xi_tint0   TINT0   DVSS DVSS DVDD DVDD tint0_c   sky130_fd_sc_hd__buf_1
Xi_cmp     CMP     DVSS DVSS DVDD DVDD cmp_c     sky130_fd_sc_hd__buf_1
Ain [clk_c rst_n_c start_c cal_c gain4_c tint13_c tint12_c tint11_c tint10_c tint9_c tint8_c tint7_c
+ tint6_c tint5_c tint4_c tint3_c tint2_c tint1_c tint0_c cmp_c]
+ [clk_d rst_n_d start_d cal_d gain4_d tint13_d tint12_d tint11_d tint10_d tint9_d tint8_d tint7_d
+ tint6_d tint5_d tint4_d tint3_d tint2_d tint1_d tint0_d cmp_d] ctrl_in
.model ctrl_in adc_bridge in_low=0.8 in_high=1.0 rise_delay=50p fall_delay=50p

* --- the logic
Actrl [clk_d rst_n_d start_d cal_d gain4_d tint13_d tint12_d tint11_d tint10_d tint9_d tint8_d
+ tint7_d tint6_d tint5_d tint4_d tint3_d tint2_d tint1_d tint0_d cmp_d]
+ [rst_pix_d sel_d clamp_d s1_d s2_d s3_d latch_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ half_d g4_d cmp_en_d cal_done_d cal_sat_d cal_err_d] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/logic/arclume_ctrl.vvp"]

* --- outputs: bridge, then a kit buffer on DVDD
Aout [rst_pix_d sel_d clamp_d s1_d s2_d s3_d latch_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ half_d g4_d cmp_en_d cal_done_d cal_sat_d cal_err_d]
+ [rst_pix_a sel_a clamp_a s1_a s2_a s3_a latch_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a
+ half_a g4_a cmp_en_a cal_done_a cal_sat_a cal_err_a] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.3n t_fall=0.3n
Xo_rst_pix  rst_pix_a  DVSS DVSS DVDD DVDD RST_PIX  sky130_fd_sc_hd__buf_2
Xo_sel      sel_a      DVSS DVSS DVDD DVDD SEL      sky130_fd_sc_hd__buf_2
Xo_clamp    clamp_a    DVSS DVSS DVDD DVDD CLAMP    sky130_fd_sc_hd__buf_2
Xo_s1       s1_a       DVSS DVSS DVDD DVDD S1       sky130_fd_sc_hd__buf_2
Xo_s2       s2_a       DVSS DVSS DVDD DVDD S2       sky130_fd_sc_hd__buf_2
Xo_s3       s3_a       DVSS DVSS DVDD DVDD S3       sky130_fd_sc_hd__buf_2
Xo_latch    latch_a    DVSS DVSS DVDD DVDD LATCH    sky130_fd_sc_hd__buf_2
Xo_trim5    trim5_a    DVSS DVSS DVDD DVDD TRIM5    sky130_fd_sc_hd__buf_2
Xo_trim4    trim4_a    DVSS DVSS DVDD DVDD TRIM4    sky130_fd_sc_hd__buf_2
Xo_trim3    trim3_a    DVSS DVSS DVDD DVDD TRIM3    sky130_fd_sc_hd__buf_2
Xo_trim2    trim2_a    DVSS DVSS DVDD DVDD TRIM2    sky130_fd_sc_hd__buf_2
Xo_trim1    trim1_a    DVSS DVSS DVDD DVDD TRIM1    sky130_fd_sc_hd__buf_2
Xo_trim0    trim0_a    DVSS DVSS DVDD DVDD TRIM0    sky130_fd_sc_hd__buf_2
Xo_half     half_a     DVSS DVSS DVDD DVDD HALF     sky130_fd_sc_hd__buf_2
Xo_g4       g4_a       DVSS DVSS DVDD DVDD G4       sky130_fd_sc_hd__buf_2
Xo_cmp_en   cmp_en_a   DVSS DVSS DVDD DVDD CMP_EN   sky130_fd_sc_hd__buf_2
Xo_cal_done cal_done_a DVSS DVSS DVDD DVDD CAL_DONE sky130_fd_sc_hd__buf_2
Xo_cal_sat  cal_sat_a  DVSS DVSS DVDD DVDD CAL_SAT  sky130_fd_sc_hd__buf_2
Xo_cal_err  cal_err_a  DVSS DVSS DVDD DVDD CAL_ERR  sky130_fd_sc_hd__buf_2
.ends ctrl_io
