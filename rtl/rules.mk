# Logic rules, included by the Makefile.
#   make logic        build/logic/arclume_ctrl.vvp, the controller compiled for d_cosim (ivlng), behind
#                     the clock guard of tests/logic/arclume_ctrl_cosim.sv (same ports, same order)
#   make test-logic   the self-checking Icarus bench (tests/logic), around the behavioural comparator
#   make synth-logic  a check that the controller synthesises (yosys, read_slang)
#   make flow         the controller through the kit's stock OpenROAD flow, timed at both corners
#                     (flow/run.sh; results, logs and reports in build/flow)
#   make flow-png     the datasheet's picture of the routed logic, doc/img/arclume_ctrl.png, from the
#                     GDS of the last `make flow` (generated: arclume/layout_png.py)
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
LOGIC_SRC := rtl/arclume_ctrl.sv
LOGIC_COSIM := tests/logic/arclume_ctrl_cosim.sv
LOGIC_TB := tests/logic/cmp_model.sv tests/logic/tb_arclume_ctrl.sv

.PHONY: logic test-logic synth-logic

logic: build/logic/arclume_ctrl.vvp

build/logic/arclume_ctrl.vvp: $(LOGIC_SRC) $(LOGIC_COSIM)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s arclume_ctrl_cosim $(LOGIC_SRC) $(LOGIC_COSIM)

build/logic/tb_arclume_ctrl.vvp: $(LOGIC_SRC) $(LOGIC_TB)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s tb_arclume_ctrl $(LOGIC_SRC) $(LOGIC_TB)

# The bench prints its checks and "N passed, M failed"; any failed check fails the target.
test-logic: build/logic/tb_arclume_ctrl.vvp
	$(VVP) -n $< | tee build/logic/tb_arclume_ctrl.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' build/logic/tb_arclume_ctrl.log

synth-logic: $(LOGIC_SRC)
	@mkdir -p build/logic
	TMPDIR=/tmp $(YOSYS) -q -l build/logic/synth.log -p 'read_slang $(LOGIC_SRC); synth -top arclume_ctrl'
	@grep -E '^ +[0-9]+ +(cells|.*DFF.*)$$' build/logic/synth.log

# The whole flow from the RTL each time (about 2 minutes on 2 threads); figures: python3 -m arclume.bench.flow
.PHONY: flow flow-png
flow:
	bash flow/run.sh build/flow

FLOW_GDS := build/flow/results/sky130hd/arclume_ctrl/base/6_final.gds
flow-png:
	@test -s $(FLOW_GDS) || { echo "no routed logic in $(FLOW_GDS): run make flow first"; exit 1; }
	cp $(FLOW_GDS) build/flow/arclume_ctrl.gds
	$(PYTHON_EXE) -m arclume.layout_png doc/img build/flow/arclume_ctrl.gds
