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
* The d_cosim ports follow the module's port order (inputs, then outputs; trim MSB first).
* The outputs change 1 ns after the clock edge (a flip-flop's clock-to-output and its buffer).
* d_cosim cannot take back an input that it has passed to Icarus: when ngspice rejects the timestep
* that held a clock edge, the edge reaches Icarus twice. So the .vvp is the controller behind a clock
* guard (tests/logic/arclume_ctrl_cosim.sv) that drops a clock change within 10 ns of the last one;
* a deck that holds this file keeps its transient's largest step at 5 ns or less, so that a replayed
* edge falls inside that window (doc/notes/cosim-double-clock-edge.md).

.subckt ctrl_io CLK RST_N START CMP RST_PIX SEL CLAMP S1 S2 S3 LATCH TRIM5 TRIM4 TRIM3 TRIM2 TRIM1
+ TRIM0 HALF CAL_DONE CAL_SAT CAL_ERR DVDD DVSS

* --- inputs: a kit input cell each, then the bridge
Xi_clk   CLK   DVSS DVSS DVDD DVDD clk_c   sky130_fd_sc_hd__buf_1
Xi_rst   RST_N DVSS DVSS DVDD DVDD rst_n_c sky130_fd_sc_hd__buf_1
Xi_start START DVSS DVSS DVDD DVDD start_c sky130_fd_sc_hd__buf_1
Xi_cmp   CMP   DVSS DVSS DVDD DVDD cmp_c   sky130_fd_sc_hd__buf_1
Ain [clk_c rst_n_c start_c cmp_c] [clk_d rst_n_d start_d cmp_d] ctrl_in
.model ctrl_in adc_bridge in_low=0.8 in_high=1.0 rise_delay=50p fall_delay=50p

* --- the logic
Actrl [clk_d rst_n_d start_d cmp_d] [rst_pix_d sel_d clamp_d s1_d s2_d s3_d latch_d t5_d t4_d t3_d
+ t2_d t1_d t0_d half_d done_d sat_d err_d] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/logic/arclume_ctrl.vvp"]

* --- outputs: bridge, then a kit buffer on DVDD
Aout [rst_pix_d sel_d clamp_d s1_d s2_d s3_d latch_d t5_d t4_d t3_d t2_d t1_d t0_d half_d done_d sat_d
+ err_d]
+ [rst_pix_a sel_a clamp_a s1_a s2_a s3_a latch_a t5_a t4_a t3_a t2_a t1_a t0_a half_a done_a sat_a
+ err_a] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.3n t_fall=0.3n
Xo_rst   rst_pix_a DVSS DVSS DVDD DVDD RST_PIX  sky130_fd_sc_hd__buf_2
Xo_sel   sel_a     DVSS DVSS DVDD DVDD SEL      sky130_fd_sc_hd__buf_2
Xo_clamp clamp_a   DVSS DVSS DVDD DVDD CLAMP    sky130_fd_sc_hd__buf_2
Xo_s1    s1_a      DVSS DVSS DVDD DVDD S1       sky130_fd_sc_hd__buf_2
Xo_s2    s2_a      DVSS DVSS DVDD DVDD S2       sky130_fd_sc_hd__buf_2
Xo_s3    s3_a      DVSS DVSS DVDD DVDD S3       sky130_fd_sc_hd__buf_2
Xo_latch latch_a   DVSS DVSS DVDD DVDD LATCH    sky130_fd_sc_hd__buf_2
Xo_t5    t5_a      DVSS DVSS DVDD DVDD TRIM5    sky130_fd_sc_hd__buf_2
Xo_t4    t4_a      DVSS DVSS DVDD DVDD TRIM4    sky130_fd_sc_hd__buf_2
Xo_t3    t3_a      DVSS DVSS DVDD DVDD TRIM3    sky130_fd_sc_hd__buf_2
Xo_t2    t2_a      DVSS DVSS DVDD DVDD TRIM2    sky130_fd_sc_hd__buf_2
Xo_t1    t1_a      DVSS DVSS DVDD DVDD TRIM1    sky130_fd_sc_hd__buf_2
Xo_t0    t0_a      DVSS DVSS DVDD DVDD TRIM0    sky130_fd_sc_hd__buf_2
Xo_half  half_a    DVSS DVSS DVDD DVDD HALF     sky130_fd_sc_hd__buf_2
Xo_done  done_a    DVSS DVSS DVDD DVDD CAL_DONE sky130_fd_sc_hd__buf_2
Xo_sat   sat_a     DVSS DVSS DVDD DVDD CAL_SAT  sky130_fd_sc_hd__buf_2
Xo_err   err_a     DVSS DVSS DVDD DVDD CAL_ERR  sky130_fd_sc_hd__buf_2
.ends ctrl_io
