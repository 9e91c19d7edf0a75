# Records too long for CI, included by the Makefile. Run by hand; the tables they write are committed.
#   make crossings   each block's shortest bench once at each crossing corner of the specification's
#                    ranges (signoff/parts/crossings.toml, and signoff/parts/crossings_<cell>.toml for
#                    each drawn block) -> build/records/crossings/, doc/crossings.md
#   make mismatch    20 mismatch seeds each: the comparator's offset, the trim step and DNL, the drawn
#                    charge amplifier's gain, and the residual offset at ss and at ff
#                    (signoff/parts/mismatch.toml) -> build/records/mismatch/, doc/mismatch.md
#   make model-records  the real-number model (model/arclume_channel_model.sv) with the controller in
#                    Icarus, on the parameters of the model bench run at tt, ss and ff by the target:
#                    linearity over 0-75 fC in 0.25 fC steps, the residual offset over 10,000 drawn
#                    channels at tt, calibration against rst_n released 1-12 us after the supplies;
#                    beside the transistors' range, early, noise and cal (20 seeds) runs of the same
#                    target, one `signoff sim` at a time on 2 cores -> build/records/model/,
#                    doc/model-records.md, doc/img/residual_hist.png (arclume/model_records.py)
#   make long-frame  a whole frame of 1 ms exposure at ff, the channel with its logic
#                    (benches/long_frame.sp) -> build/records/long_frame/, doc/long-frame.md
# The runs are made in a copy of the tree (DIR/tree) taken when the target starts. Every run is one
# `signoff sim` with a folder of its own (--out), each ngspice run on one thread. Its printed output
# is kept as NAME.log, and NAME.status holds its command, exit code and CPU and wall seconds: a run
# that fails or crashes stays in the record, and the tables show it as such. The tables are written
# from those files alone (arclume/records.py).

RECORD_JOBS ?= 3
RECORDS := build/records
CROSSINGS_DIR := $(RECORDS)/crossings
MISMATCH_DIR := $(RECORDS)/mismatch

# The crossings: slow and hot; fast and hot at the lowest supplies; fast and cold; passives low and
# high against slow and fast devices (defined once, in signoff/parts/crossing_corners.toml, which
# signoff/parts/crossings.toml and each signoff/parts/crossings_<cell>.toml include).
CROSSING_CORNERS := ss_hot ff_lowv_hot ff_cold ss_rc_low ff_rc_high
# Each block's shortest bench in the channel's configuration, and the whole channel's cal and frame;
# the longest first, so that the last runs to start are short.
CROSSING_BENCHES := frame cal cosim comparator shifters trim settle pixel ota_loop ctia_loop
# Each drawn block that has signoff/parts/crossings_<cell>.toml (including signoff/<cell>.toml) is
# run there on its extracted layout, with its own bench <cell>_block.
CROSSING_DRAWN := $(patsubst signoff/parts/crossings_%.toml,%,$(wildcard signoff/parts/crossings_*.toml))
CROSSING_NAMES := $(foreach b,$(CROSSING_BENCHES) $(CROSSING_DRAWN:%=%_block),$(foreach c,$(CROSSING_CORNERS),$(b).$(c)))
# A drawn block's configuration without its crossings file: said on every run, not guessed.
CROSSING_UNLISTED := $(filter-out $(CROSSING_DRAWN),$(patsubst signoff/%.toml,%,$(shell grep -l '^kind *= *"analog"' signoff/*.toml 2>/dev/null)))

crossing_bench = $(basename $(1))
crossing_corner = $(patsubst .%,%,$(suffix $(1)))
crossing_config = $(if $(filter $(CROSSING_DRAWN:%=%_block),$(1)),signoff/parts/crossings_$(1:%_block=%).toml,signoff/parts/crossings.toml)

# The mismatch runs: NAME, then the configuration's arguments. The charge amplifier's gain needs its
# drawn block's configuration (signoff/charge_amp.toml), and is run only where that file exists.
MISMATCH_RUNS := comparator.tt trim.tt cal.ss cal.ff $(if $(wildcard signoff/charge_amp.toml),charge_amp_block.tt)
mismatch_args = $(if $(filter charge_amp_block.%,$(1)),-D base=charge_amp) $(basename $(1)) --corner $(patsubst .%,%,$(suffix $(1)))

# $(call record_tree,DIR): a copy of the sources, and of what `make` built from them (netlists,
# logic, GDS), in DIR/tree. Every run of the record is made there, from one state of the design,
# whatever work goes on in the tree while the record runs.
record_tree = rm -rf $(1)/tree && mkdir -p $(1)/tree/build && \
  rsync -a --exclude /build --exclude /.git --exclude __pycache__ --exclude .pytest_cache ./ $(1)/tree/ && \
  cp -a $(wildcard build/netlist build/logic build/layout) $(1)/tree/build/

# $(call record_run,DIR,NAME,CORES,ARGUMENTS): `signoff sim ARGUMENTS` in DIR/tree, its folder
# DIR/run/NAME, with at most CORES simulations at a time; DIR/NAME.log its printed output,
# DIR/NAME.status what ended it. The recipe line itself never fails, so that one broken run stops
# none of the others.
record_run = \
  here=$(CURDIR)/$(1); \
  echo "record: signoff sim $(4)"; \
  echo "command signoff sim $(4) -j $(3) --out $(1)/run/$(2)" > $$here/$(2).status.part; \
  ( cd $$here/tree && /usr/bin/time -q -f 'user_s %U\nsys_s %S\nwall_s %e' -o $$here/$(2).time \
    signoff sim $(4) -j $(3) --out $$here/run/$(2) > $$here/$(2).log 2>&1 ); \
  echo "exit $$?" >> $$here/$(2).status.part; \
  cat $$here/$(2).time >> $$here/$(2).status.part 2>/dev/null; rm -f $$here/$(2).time; \
  mv $$here/$(2).status.part $$here/$(2).status

# $(call record_stamp,DIR,WHAT): the state of the tree that DIR/tree copies, for the table's head.
record_stamp = { \
  echo "records $(2)"; \
  echo "started $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
  echo "commit $$(git rev-parse --short HEAD 2>/dev/null || echo none)"; \
  git status --porcelain -- xschem spice rtl layout benches signoff arclume 2>/dev/null | sed 's/^/changed /'; \
  for g in build/layout/*.gds; do [ -e "$$g" ] && echo "gds $$(basename $$g .gds) $$(sha1sum < $$g | cut -c1-12)"; done; \
  [ -e build/logic/arclume_ctrl.vvp ] && echo "logic arclume_ctrl $$(sha1sum < build/logic/arclume_ctrl.vvp | cut -c1-12)"; \
  for c in $(CROSSING_UNLISTED); do echo "unlisted $$c"; done; \
  true; } > $(1)/stamp.txt

.PHONY: crossings crossings-runs mismatch mismatch-runs model-records model-records-runs

crossings: setup netlist logic layout
	rm -rf $(CROSSINGS_DIR)
	mkdir -p $(CROSSINGS_DIR)/config
	cp signoff/parts/crossings*.toml $(CROSSINGS_DIR)/config/
	@$(call record_stamp,$(CROSSINGS_DIR),crossings)
	@$(call record_tree,$(CROSSINGS_DIR))
	@printf '%s\n' $(foreach n,$(CROSSING_NAMES),"$(n) $(call crossing_config,$(call crossing_bench,$(n)))") > $(CROSSINGS_DIR)/runs.txt
	$(MAKE) --no-print-directory -j$(RECORD_JOBS) crossings-runs
	echo "finished $$(date -u '+%Y-%m-%d %H:%M UTC')" >> $(CROSSINGS_DIR)/stamp.txt
	$(PYTHON) -m arclume.records crossings $(CROSSINGS_DIR) doc/crossings.md

crossings-runs: $(CROSSING_NAMES:%=$(CROSSINGS_DIR)/%.status)

# One bench at one crossing, one ngspice thread; --samples 0 leaves out the rows that take seeds.
$(CROSSINGS_DIR)/%.status:
	@$(call record_run,$(CROSSINGS_DIR),$*,1,$(call crossing_config,$(call crossing_bench,$*)) $(call crossing_bench,$*) --corner $(call crossing_corner,$*) --samples 0)

mismatch: setup netlist logic layout
	rm -rf $(MISMATCH_DIR)
	mkdir -p $(MISMATCH_DIR)/config
	cp signoff/parts/mismatch.toml $(MISMATCH_DIR)/config/
	@$(call record_stamp,$(MISMATCH_DIR),mismatch)
	@$(call record_tree,$(MISMATCH_DIR))
	@printf '%s\n' $(foreach n,$(MISMATCH_RUNS),"$(n) signoff/parts/mismatch.toml") > $(MISMATCH_DIR)/runs.txt
	@$(if $(wildcard signoff/charge_amp.toml),,echo "absent charge_amp_block signoff/charge_amp.toml is not in the tree" >> $(MISMATCH_DIR)/stamp.txt)
	$(MAKE) --no-print-directory -j1 mismatch-runs
	echo "finished $$(date -u '+%Y-%m-%d %H:%M UTC')" >> $(MISMATCH_DIR)/stamp.txt
	$(PYTHON) -m arclume.records mismatch $(MISMATCH_DIR) doc/mismatch.md

mismatch-runs: $(MISMATCH_RUNS:%=$(MISMATCH_DIR)/%.status)

# One item's 20 seeds, RECORD_JOBS simulations at a time inside signoff; the items one after another.
$(MISMATCH_DIR)/%.status:
	@$(call record_run,$(MISMATCH_DIR),$*,$(RECORD_JOBS),signoff/parts/mismatch.toml $(call mismatch_args,$*))

# The model's records: the model bench (its parameters from the block benches, and its gain row) at
# each corner first, then the transistors' runs that the records compare with; one `signoff sim` at a
# time, each on MODEL_CORES cores. The Icarus runs follow (two at a time), then the generator. The
# stamp also names uncommitted changes to the model and to doc/mismatch.md, which the draws read.
MODEL_DIR := $(RECORDS)/model
MODEL_CORES := 2
MODEL_CORNERS := tt ss ff
MODEL_RUNS := $(MODEL_CORNERS:%=model.%) noise.tt cal.tt $(MODEL_CORNERS:%=range.%) $(MODEL_CORNERS:%=early.%)
# NAME -> the arguments of its `signoff sim`: the cal bench with 20 mismatch seeds, the others nominal.
model_args = signoff/arclume.toml $(basename $(1)) --corner $(patsubst .%,%,$(suffix $(1)))$(if $(filter cal.%,$(1)), --samples 20)

model-records: setup netlist logic layout
	rm -rf $(MODEL_DIR)
	mkdir -p $(MODEL_DIR)
	@$(call record_stamp,$(MODEL_DIR),model-records)
	@git status --porcelain -- model doc/mismatch.md 2>/dev/null | sed 's/^/changed /' >> $(MODEL_DIR)/stamp.txt
	@$(call record_tree,$(MODEL_DIR))
	@printf '%s\n' $(foreach n,$(MODEL_RUNS),"$(n) signoff/arclume.toml") > $(MODEL_DIR)/runs.txt
	$(MAKE) --no-print-directory -j1 model-records-runs
	$(PYTHON) -m arclume.model_records runs $(MODEL_DIR)
	echo "finished $$(date -u '+%Y-%m-%d %H:%M UTC')" >> $(MODEL_DIR)/stamp.txt
	$(PYTHON) -m arclume.model_records write $(MODEL_DIR) doc/model-records.md doc/img/residual_hist.png

model-records-runs: $(MODEL_RUNS:%=$(MODEL_DIR)/%.status)

$(MODEL_DIR)/%.status:
	@$(call record_run,$(MODEL_DIR),$*,$(MODEL_CORES),$(call model_args,$*))

# A whole 1 ms frame at ff (benches/long_frame.sp), about 45 minutes of one core: the 1 ms dark signal
# measured whole, beside the leakage-rate row dark_signal_1ms that CI runs -> doc/long-frame.md.
LONG_DIR := $(RECORDS)/long_frame
.PHONY: long-frame
long-frame: setup netlist logic layout
	rm -rf $(LONG_DIR)
	mkdir -p $(LONG_DIR)
	@$(call record_stamp,$(LONG_DIR),long-frame)
	@$(call record_tree,$(LONG_DIR))
	@echo "long_frame.ff signoff/arclume.toml" > $(LONG_DIR)/runs.txt
	@$(call record_run,$(LONG_DIR),long_frame.ff,1,signoff/arclume.toml long_frame --corner ff)
	echo "finished $$(date -u '+%Y-%m-%d %H:%M UTC')" >> $(LONG_DIR)/stamp.txt
	$(PYTHON) -m arclume.records long_frame $(LONG_DIR) doc/long-frame.md
