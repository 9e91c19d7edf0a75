* ctrl_io (drift variant) -- the logic in a bench with its trim code held after calibration.
*
* The same interface as spice/ctrl_io.spice (same subcircuit name and ports, so the whole-channel
* fixture's logic instance takes it unchanged; a deck includes one of the two files, never both), the
* same kit input and output cells and bridges, but d_cosim runs build/logic/ctrl_hold.vvp: the
* controller behind its clock guard, whose trim carries a given code N once calibration is done
* (benches/logic/ctrl_hold.sv). N is a plusarg, so the deck defines the model, one line per run:
*
*   .model ctrl_hold_logic d_cosim simulation="ivlng" delay=1n sim_args=["ctrl_hold.vvp" "+code=N"]
*
* with the same 1 ns output delay as ctrl_io. The drift bench (arclume/bench/drift.py) writes it.
* As with ctrl_io, a deck that holds this file keeps its transient's largest step at 5 ns or less
* (doc/notes/cosim-double-clock-edge.md).

.subckt ctrl_io CLK RST_N START CMP RST_PIX SEL CLAMP S1 S2 S3 LATCH TRIM5 TRIM4 TRIM3 TRIM2 TRIM1
+ TRIM0 HALF CAL_DONE CAL_SAT DVDD DVSS

* --- inputs: a kit input cell each, then the bridge
Xi_clk   CLK   DVSS DVSS DVDD DVDD clk_c   sky130_fd_sc_hd__buf_1
Xi_rst   RST_N DVSS DVSS DVDD DVDD rst_n_c sky130_fd_sc_hd__buf_1
Xi_start START DVSS DVSS DVDD DVDD start_c sky130_fd_sc_hd__buf_1
Xi_cmp   CMP   DVSS DVSS DVDD DVDD cmp_c   sky130_fd_sc_hd__buf_1
Ain [clk_c rst_n_c start_c cmp_c] [clk_d rst_n_d start_d cmp_d] ctrl_in
.model ctrl_in adc_bridge in_low=0.8 in_high=1.0 rise_delay=50p fall_delay=50p

* --- the logic
Actrl [clk_d rst_n_d start_d cmp_d] [rst_pix_d sel_d clamp_d s1_d s2_d s3_d latch_d t5_d t4_d t3_d
+ t2_d t1_d t0_d half_d done_d sat_d] ctrl_hold_logic
* (its model, ctrl_hold_logic, is the deck's: see the head of this file)

* --- outputs: bridge, then a kit buffer on DVDD
Aout [rst_pix_d sel_d clamp_d s1_d s2_d s3_d latch_d t5_d t4_d t3_d t2_d t1_d t0_d half_d done_d sat_d]
+ [rst_pix_a sel_a clamp_a s1_a s2_a s3_a latch_a t5_a t4_a t3_a t2_a t1_a t0_a half_a done_a sat_a] ctrl_out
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
.ends ctrl_io
