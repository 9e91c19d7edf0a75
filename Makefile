# arclume: builds the netlists and the logic from source, runs the benches and the tests.
#   make setup     the Python packages that the measurements, plots and tests import (requirements.txt)
#   make netlist   xschem schematics -> build/netlist/<cell>.spice
#   make logic     arclume_ctrl (SystemVerilog) -> build/logic/arclume_ctrl.vvp for d_cosim
#   make layout    Magic Tcl scripts (layout/<cell>.tcl) -> build/layout/<cell>.gds
#   make layout-png  the datasheet's pictures of the drawn blocks, doc/img/<cell>.png (KLayout)
#   make plots     the datasheet's curves in doc/img from a whole `signoff run signoff/arclume.toml`
#                  (its run folders under build/signoff/arclume/spec, or PLOT_SPEC=<folder>)
#   make channel   the main job: the whole channel at typical, with a plot (build/frame_tt.png)
#   make test      the project's own tests, then the whole sign-off
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
# KLayout's Python module is in the EDA tools' Python
PYTHON_EXE ?= /opt/eda/bin/python3

CELLS := ctia_pixel cds_clamp ota charge_amp trim_dac comparator level_shifter down_shifter bias
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
# The drawn blocks: one Magic Tcl script each under layout/, run in build/layout, writing <cell>.gds.
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc


.PHONY: all setup netlist layout layout-png plots clean test test-python signoff pending channel
all: netlist layout

# The Python packages, on a fresh machine too (pip skips what is already installed).
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The main job: the whole channel at typical (calibration, then dark, 40 pA, 4 nA frames and a frame
# after 100 us of idle), its figures, and a plot of OUT through it all.
FRAME_RUN := build/signoff/arclume.sim.frame/spec/frame/tt
channel: setup netlist logic layout
	signoff sim signoff/arclume.toml frame --corner tt
	$(PYTHON) -m arclume.plot frame $(FRAME_RUN) build/frame_tt.png

# Every configuration in signoff/ (the locked limits and the fragments under signoff/parts/ are
# included by them, not run on their own).
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The project's test command (README): own tests first, then the whole sign-off of every
# configuration, then the open list. Any configuration that fails fails the command.
test: setup netlist logic layout test-python
	status=0; for c in $(CONFIGS); do echo "==== signoff run $$c"; signoff run $$c || status=1; done; \
	  $(MAKE) -s pending; exit $$status

test-python: setup netlist logic
	$(PYTHON) -m pytest -q -n 4 tests

signoff: netlist logic layout
	status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

netlist: $(NETLISTS)

layout: $(patsubst %,build/layout/%.gds,$(LAYOUTS))

# The pictures in doc/img are generated: committed with their generator, arclume/layout_png.py.
layout-png: layout
	$(PYTHON_EXE) -m arclume.layout_png doc/img $(patsubst %,build/layout/%.gds,$(LAYOUTS))

# The datasheet's curves are generated, committed with their generator (arclume/plot.py): OUT above
# dark against charge at the three corners, settling and calibration at ss, the channel at tt. They
# are drawn from the waveforms of one whole sign-off run, which must exist (make signoff, or CI's).
PLOT_SPEC ?= build/signoff/arclume/spec
plots: setup
	@test -d $(PLOT_SPEC)/range/tt || { echo "no sign-off run in $(PLOT_SPEC): run make signoff first"; exit 1; }
	$(PYTHON) -m arclume.plot range doc/img/range.png $(PLOT_SPEC)/range/tt $(PLOT_SPEC)/range/ss $(PLOT_SPEC)/range/ff
	$(PYTHON) -m arclume.plot settle $(PLOT_SPEC)/settle/ss doc/img/settle_ss.png
	$(PYTHON) -m arclume.plot cal $(PLOT_SPEC)/cal/ss doc/img/cal_ss.png
	$(PYTHON) -m arclume.plot frame $(PLOT_SPEC)/frame/tt doc/img/frame_tt.png

# One Magic run per block, batch mode; the script writes <cell>.gds into the current folder.
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout of $* wrote no GDS (build/layout/$*.log)"; tail -20 $(@D)/$*.log; exit 1; }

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
-include benches/records.mk
