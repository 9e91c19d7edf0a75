# arclume_ctrl: 10 MHz, sky130_fd_sc_hd on DVDD. Read by every step of the stock flow and by
# flow/corners.tcl after the route.
current_design arclume_ctrl

# 100 ns cycle on port clk; 0.2 ns of uncertainty for the source's jitter and what the tree leaves.
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Every path carries a 5 % derate: late arrivals 5 % longer, early ones 5 % shorter.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs. cmp comes back through the comparator's output latch and the down-shifter; start, tint and
# rst_n from the readout's own sequencer. Each is given 5 ns of the cycle outside (its latest change
# after the clock edge) and changes no sooner than 0.5 ns after the edge. rst_n is asynchronous: its
# assertion resets every register, its release passes the two-stage synchroniser inside; timed as an
# input like the others, its release paths get recovery and removal checks.
set in_ports [concat [get_ports start] [get_ports cmp] [get_ports rst_n] [get_ports {tint[*]}]]
set_input_delay -max 5.0 -clock clk $in_ports
set_input_delay -min 0.5 -clock clk $in_ports
# cal and gain4 are asynchronous to clk (the camera's pins): each enters a two-stage synchroniser and
# nothing else, so no path from them has a timing relation to clk.
set async_ports [concat [get_ports cal] [get_ports gain4]]
set_input_delay 0.0 -clock clk $async_ports
set_false_path -from $async_ports
# each input arrives from a sky130_fd_sc_hd__buf_1 (as in spice/ctrl_io.spice), the clock from a buf_2
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [concat $in_ports $async_ports]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]

# Outputs drive the level shifters (switches, trim plates, latch) or the chip's status lines: 5 ns of
# the cycle is theirs, and each port sees 20 fF (a shifter's DVDD input inverter and its wire).
set out_ports [all_outputs]
set_output_delay -max 5.0 -clock clk $out_ports
set_output_delay -min 0.0 -clock clk $out_ports
set_load 0.02 $out_ports
