# arclume_ctrl through the stock OpenROAD flow

`flow/run.sh OUT` (`make flow` writes build/flow) takes rtl/arclume_ctrl.sv through the kit's stock
OpenROAD flow (ORFS, `$FLOW_HOME/Makefile`, target `finish`: yosys with read_slang, floorplan,
placement, CTS, global and detailed route, fill, OpenRCX extraction, GDS) on sky130hd, with every
file it writes under OUT and a fresh start from the RTL each time, on 2 threads. The settings are in
flow/config.mk and flow/constraint.sdc: CORNERS = slow fast (ss 1.60 V -40 C and ff 1.95 V -40 C,
sky130_fd_sc_hd), HOLD_SLACK_MARGIN 0.2 ns, 40 % core utilisation, one free site beside each conb_1
(flow/pad_conb.tcl); a 100 ns clock on clk with 0.2 ns uncertainty, a 5 % derate (-early 0.95,
-late 1.05), 5 ns (max) and 0.5 ns (min) of input delay on start, cmp and rst_n, 5 ns and 0 ns of
output delay and 20 fF on each output. flow/corners.tcl then times the routed database with the
flow's extracted parasitics and the derated SDC at slow, fast and ss 1.60 V 100 C (slow_hot);
setup counts recovery and hold counts removal. The bench `flow` (arclume/bench/flow.py,
signoff/parts/flow.toml) runs it all and prints the figures below. They come from the routed layout
of the stock flow, in the run `python3 -m arclume.bench.flow build/flow` of 2026-12-23, 03:21 UTC,
which took 2.1 minutes of wall time, corner timing included; the bench under `signoff sim` (flow
only, same day) gave the same figures.

| corner | worst setup slack | worst hold slack |
|---|---|---|
| slow, ss 1.60 V -40 C | 91.78 ns (output trim[5]) | 0.568 ns |
| slow_hot, ss 1.60 V 100 C | 92.02 ns | 0.602 ns |
| fast, ff 1.95 V -40 C | 93.92 ns | 0.186 ns (register to register) |

The detailed router ends with 0 violations (its fourth iteration; 5_route_drc.rpt lists none). The
routed logic is 371 cells in 3428 um2 (42 flip-flops, 73 timing-repair buffers, 8 clock-tree cells,
248 other gates), besides 77 well taps and 562 fill cells; the die is 86.1 um square (7411 um2) and
the logic with its taps fills 54.9 % of the 6422 um2 core. The flow's own final metrics give the same
worst slacks over both corners (setup 91.78 ns, hold 0.186 ns).
