# arclume: builds the netlists and the logic from source, runs the benches and the tests.
#   make netlist   xschem schematics -> build/netlist/<cell>.spice
#   make logic     arclume_ctrl (SystemVerilog) -> build/logic/arclume_ctrl.vvp for d_cosim
#   make channel   the main job: the whole channel at typical, with a plot (build/frame_tt.png)
#   make test      the project's own tests, then the whole sign-off
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := ctia_pixel cds_clamp ota charge_amp trim_dac comparator level_shifter down_shifter bias
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))


.PHONY: all netlist clean test test-python signoff pending channel
all: netlist

# The main job: the whole channel at typical (calibration, then dark, 40 pA, 4 nA frames and a frame
# after 100 us of idle), its figures, and a plot of OUT through it all (needs matplotlib).
FRAME_RUN := build/signoff/arclume.sim.frame/spec/frame/tt
channel: netlist logic
	signoff sim signoff/arclume.toml frame --corner tt
	$(PYTHON) -m arclume.plot frame $(FRAME_RUN) build/frame_tt.png

# The project's test command (README): own tests first, then the whole sign-off, then the open list.
test: netlist logic test-python
	signoff run signoff/arclume.toml; status=$$?; $(MAKE) -s pending; exit $$status

test-python: netlist logic
	$(PYTHON) -m pytest -q tests

signoff: netlist logic
	signoff run signoff/arclume.toml

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

netlist: $(NETLISTS)

# One xschem run per schematic; HOME may be empty in CI, so xschem gets its own folder.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) -N $(@F) $<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "netlist of $* is missing or has no .subckt"; rm -f $@; exit 1; }

clean:
	rm -rf build

# Logic rules (make logic, make test-logic).
-include rtl/rules.mk
-include benches/logic/rules.mk
