# arclume_ctrl through the stock OpenROAD flow

`flow/run.sh OUT` (`make flow` writes build/flow) takes rtl/arclume_ctrl.sv through the kit's stock
OpenROAD flow (ORFS, `$FLOW_HOME/Makefile`, target `finish`: yosys with read_slang, floorplan,
placement, CTS, global and detailed route, fill, OpenRCX extraction, GDS) on sky130hd, with every
file it writes under OUT and a fresh start from the RTL each time, on 2 threads. The settings are in
flow/config.mk and flow/constraint.sdc: CORNERS = slow fast (ss 1.60 V -40 C and ff 1.95 V -40 C,
sky130_fd_sc_hd), HOLD_SLACK_MARGIN 0.2 ns, 40 % core utilisation, one free site beside each conb_1
(flow/pad_conb.tcl); a 100 ns clock on clk with 0.2 ns uncertainty, a 5 % derate (-early 0.95,
-late 1.05), 5 ns (max) and 0.5 ns (min) of input delay on start, tint[13:0], cmp and rst_n, cal and
gain4 as asynchronous pins (false paths: each enters a two-stage synchroniser and nothing else), 5 ns
and 0 ns of output delay and 20 fF on each output. flow/corners.tcl then times the routed database
with the flow's extracted parasitics and the derated SDC at slow, fast and ss 1.60 V 100 C
(slow_hot); setup counts recovery and hold counts removal. The bench `flow` (arclume/bench/flow.py,
signoff/parts/flow.toml) runs it all and prints the figures below. They come from the routed layout
of the stock flow for the controller with its modes (gain4 register, calibration on demand, exposure,
comparator sleep), in the run `signoff sim signoff/arclume.toml flow` of 2026-12-23, 10:19-10:21 UTC,
which took 2.1 minutes of wall time, corner timing included; `make flow` (flow/run.sh into
build/flow) on the same RTL and settings the same day gave the same figures, and `make flow-png` drew
doc/img/arclume_ctrl.png from that run's GDS.

| corner | worst setup slack | worst hold slack |
|---|---|---|
| slow, ss 1.60 V -40 C | 87.42 ns (start to trim[0]) | 0.293 ns (tint[6] to n_int[6]) |
| slow_hot, ss 1.60 V 100 C | 88.34 ns | 0.373 ns |
| fast, ff 1.95 V -40 C | 92.85 ns | 0.194 ns (n_int[13] to itself) |

The detailed router ends with 0 violations (29 after its first iterations; 5_route_drc.rpt lists
none). The routed logic is 520 cells in 5015 um2 (64 flip-flops, 97 timing-repair buffers, 16
clock-tree cells, 343 other gates), besides 129 well taps and 830 fill cells; the die is 102.3 um
square (10464 um2) and the logic with its taps fills 55.5 % of the 9328 um2 core. Synthesis alone
gives 422 cells in 3865 um2. The first cut without the modes (42 flip-flops, 371 cells, 86.1 um die,
setup 91.78 ns, hold 0.186 ns: run of 2026-12-23, 03:21 UTC) is superseded.
