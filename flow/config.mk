# arclume_ctrl through the kit's stock OpenROAD flow (ORFS, $FLOW_HOME/Makefile), sky130hd.
# flow/run.sh passes this file as DESIGN_CONFIG, by its absolute path, and puts WORK_HOME elsewhere.
ARCLUME_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
ARCLUME_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM     = sky130hd
export DESIGN_NAME  = arclume_ctrl

# SystemVerilog through yosys's built-in read_slang (ORFS scripts/synth_preamble.tcl)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(ARCLUME_FLOW)/../rtl/arclume_ctrl.sv
export SDC_FILE           = $(ARCLUME_FLOW)/constraint.sdc

# Synthesis maps on the platform's typical Liberty; every OpenROAD step times and repairs both
# corners below (scripts/read_liberty.tcl). Slow: ss, 1.60 V, -40 C, DVDD's low end less 20 mV
# (slower than ss 100 C at this supply, which flow/corners.tcl times too). Fast: ff, 1.95 V, -40 C,
# the kit's fastest sky130_fd_sc_hd Liberty and the least hold margin (DVDD's top is 1.98 V).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(ARCLUME_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(ARCLUME_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repair aims 200 ps past zero at both corners: with 100 ps the extracted wires of the final
# route left 0.09 ns at fast, 20 ps under the global route's estimate. Setup has the whole cycle.
# (ABC's area script gave 378 cells against the speed script's 309, in the same area: not used.)
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0

# 64 flip-flops and ~360 gates, 3,860 um2 after synthesis: 40 % utilisation gives a core of 97 um
# square (102 um die), room for the hold buffers and the met4 and met5 stripes of the platform's
# grid (27 um pitch, 13.6 um offset).
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55

# conb_1 (the tie cells of the constant ones, such as the synchroniser's first D) next to some cells
# breaks npc.2: one site kept free on each side of it in every legalisation (detail placement, CTS,
# global route).
export PRE_DETAIL_PLACE_TCL = $(ARCLUME_FLOW)/pad_conb.tcl
export PRE_CTS_TCL          = $(ARCLUME_FLOW)/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL = $(ARCLUME_FLOW)/pad_conb.tcl
