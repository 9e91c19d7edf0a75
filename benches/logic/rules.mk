# Bench fixtures of the logic, included by the Makefile.
#   build/logic/ctrl_hold.vvp   the controller for d_cosim with its trim code held after calibration
#                               (benches/logic/ctrl_hold.sv), for the drift bench; `make logic` builds it
IVERILOG ?= iverilog

logic: build/logic/ctrl_hold.vvp

build/logic/ctrl_hold.vvp: rtl/arclume_ctrl.sv tests/logic/arclume_ctrl_cosim.sv benches/logic/ctrl_hold.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s ctrl_hold $^
