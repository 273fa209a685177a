# Dratank build and check targets

CONFIG := signoff/dratank.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),/opt/eda/bin/python3)
RESULTS := results
CORE_GDS := build/layout/vco_core.gds

.PHONY: setup results blocks check test signoff layout layout-png core tail-sweep phase-noise plant-cases logic clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt

# Typical-corner benches, results table and plots
# The benches run side by side in one signoff sim, which prints each bench as it ends. signoff sim
# exits 1 while a row is not measured, so the report that follows judges the runs: a row left
# unmeasured must stand in signoff/pending.
RESULT_BENCHES := loop model vco pump gain tail_step logic flow
RESULT_JOBS ?= 4
RESULT_RUN := build/signoff/results-$(CORNER)
results: layout
	@mkdir -p $(RESULTS)
	@echo "results: benches $(RESULT_BENCHES) at $(CORNER), side by side, log in $(RESULTS)/benches-$(CORNER).txt"
	-$(call share,$(RESULT_JOBS)); signoff sim $(CONFIG) $(RESULT_BENCHES) --corner $(CORNER) -j $(RESULT_JOBS) --out $(RESULT_RUN) 2>&1 \
		| tee $(RESULTS)/benches-$(CORNER).txt; $(call unshare,$(RESULT_JOBS))
	$(PYTHON) -m dratank.results $(CORNER) $(foreach bench,$(RESULT_BENCHES),$(bench) $(RESULT_RUN)/spec/values.csv)
	$(PYTHON) -m dratank.plots $(RESULT_RUN) $(RESULT_RUN) $(RESULTS) $(CORNER)

# Project tests, then the whole sign-off of every configuration
# Both configurations run, and the target fails if either does.
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs in turn with all the cores as signoff's share, which the deck queue of the
# command benches counts (dratank/decks.py), so that signoff's decks and the benches' never run more
# ngspice than cores. Each run registers its share under the queue's folder for as long as it runs.
# Both configurations run, and the target fails if either does.
export DRATANK_POOL ?= /tmp/dratank-decks-$(shell id -u)
SIGNOFF_CORES ?= $(shell nproc)
# The entry names the shell's pid and start time, so a later process that takes the pid is not taken for it
share = mkdir -p $(DRATANK_POOL)/shares && touch $(DRATANK_POOL)/shares/$$$$-$$(cut -d' ' -f22 /proc/$$$$/stat)-$(1)
unshare = rm -f $(DRATANK_POOL)/shares/$$$$-*-$(1)
signoff: layout
	@echo "signoff: open items in signoff/pending"
	@cat signoff/pending
	@rm -f $(DRATANK_POOL)/most
	@status=0; $(call share,$(SIGNOFF_CORES)); \
	for config in $(CONFIGS); do \
		echo "signoff: signoff run $$config -j $(SIGNOFF_CORES)"; \
		signoff run $$config -j $(SIGNOFF_CORES) || status=1; \
	done; \
	$(call unshare,$(SIGNOFF_CORES)); \
	$(PYTHON) -m dratank.decks most || status=1; \
	exit $$status

# Drawn oscillator core, written under build/ and never committed
layout: $(CORE_GDS)

$(CORE_GDS): layout/vco_core.py
	@mkdir -p $(dir $@)
	$(KLAYOUT_PYTHON) layout/vco_core.py $@

# Layout picture for the datasheet, committed with its generator layout/plot.py
layout-png: $(CORE_GDS)
	$(KLAYOUT_PYTHON) layout/plot.py $(CORE_GDS) doc/vco_core_layout.png

# Core bench of the drawn cell at one corner
core: $(CORE_GDS)
	signoff sim signoff/vco_core.toml core --corner $(CORNER) --out build/signoff/core-$(CORNER)

# Block benches at every corner, one after the other
BLOCK_BENCHES := divider bias peak pump_dc
blocks:
	@mkdir -p $(RESULTS)
	@for bench in $(BLOCK_BENCHES); do for corner in tt ss ff; do \
		echo "blocks: bench $$bench at $$corner"; \
		signoff sim $(CONFIG) $$bench --corner $$corner -j 1 > /dev/null || exit 1; \
		grep -E '^[a-z][a-z0-9_]* += ' build/signoff/dratank.sim.$$bench/spec/$$bench/$$corner/run.log > $(RESULTS)/$$bench-$$corner.txt || exit 1; \
	done; done

# Block benches at the corner crossings, outside CI, about 13 CPU-minutes
CROSSINGS := corners/crossings.toml
CROSSING_CORNERS := ss_cold ff_hot ss_low_rc ff_high_rc
crossing = echo "crossings: bench $(1) at $$corner"; \
	signoff sim $(CROSSINGS) $(1) --corner $$corner -j 1 --out build/signoff/crossings-$(1)-$$corner > /dev/null || exit 1; \
	grep -E '^[a-z][a-z0-9_]* += ' build/signoff/crossings-$(1)-$$corner/spec/$(1)/$$corner/run.log > $(RESULTS)/crossings-$(1)-$$corner.txt || exit 1

.PHONY: crossings
crossings:
	@mkdir -p $(RESULTS)
	@for corner in $(CROSSING_CORNERS); do $(call crossing,bias); done
	@for corner in $(CROSSING_CORNERS); do $(call crossing,divider); done
	@for corner in $(CROSSING_CORNERS); do $(call crossing,peak); done

# Gain bench at the supply and temperature crossings of the fast and slow corners, outside CI,
# about 30 CPU-minutes each, side by side
GAIN_CROSSINGS := ff_hot_1v89:ff:temp=105,vdd=1.89 ff_hot_1v71:ff:temp=105,vdd=1.71 ss_cold:ss:temp=-40,vdd=1.71
.PHONY: gain-crossings
gain-crossings: layout
	@mkdir -p $(RESULTS)
	@echo "gain-crossings: the gain bench at $(foreach crossing,$(GAIN_CROSSINGS),$(firstword $(subst :, ,$(crossing)))), side by side"
	@$(call share,3); status=0; pids=; \
	for crossing in $(GAIN_CROSSINGS); do \
		name=$${crossing%%:*}; rest=$${crossing#*:}; corner=$${rest%%:*}; at=$${rest#*:}; \
		signoff sim $(CONFIG) gain --corner $$corner --at $${at%%,*} --at $${at#*,} -j 1 --out build/signoff/gain-$$name \
			> $(RESULTS)/gain-$$name.txt 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	$(call unshare,3); \
	cat $(foreach crossing,$(GAIN_CROSSINGS),$(RESULTS)/gain-$(firstword $(subst :, ,$(crossing))).txt); \
	exit $$status

# One 100-sample mismatch run of the pump bench at ss, about 60 CPU-minutes on three cores
# The summary and every sample's figures are kept, whether the row is met or not.
PUMP_MISMATCH := build/signoff/pump-mismatch-ss
.PHONY: pump-mismatch
pump-mismatch:
	@mkdir -p $(RESULTS)
	@echo "pump-mismatch: 100 samples of the pump bench at ss"
	@echo "# generated by make pump-mismatch (signoff sim $(CONFIG) pump --corner ss --samples 100 -j 3)" > $(RESULTS)/pump_mismatch_ss.txt
	@signoff sim $(CONFIG) pump --corner ss --samples 100 -j 3 --out $(PUMP_MISMATCH) >> $(RESULTS)/pump_mismatch_ss.txt; \
	status=$$?; \
	echo "sample,static_phase_error_ps,static_phase_error_vmid_ps,static_phase_error_window_low_ps,static_phase_error_window_high_ps" > $(RESULTS)/pump_mismatch_ss.csv; \
	for log in $(PUMP_MISMATCH)/spec/pump/ss_sample_*/post.log; do \
		sample=$${log%/post.log}; sample=$${sample##*_}; \
		row=$$sample; \
		for name in static_phase_error_ps static_phase_error_vmid_ps static_phase_error_window_low_ps static_phase_error_window_high_ps; do \
			row="$$row,$$(sed -n "s/^$$name = //p" $$log)"; \
		done; \
		echo "$$row"; \
	done | sort -t, -k1 -n >> $(RESULTS)/pump_mismatch_ss.csv; \
	cat $(RESULTS)/pump_mismatch_ss.txt; \
	exit $$status

# Phase noise by source at the slow corner, from the model bench's estimate
phase-noise:
	@mkdir -p $(RESULTS)
	signoff sim $(CONFIG) model --corner ss --out build/signoff/phase-noise > $(RESULTS)/model-ss.txt || true
	cat $(RESULTS)/model-ss.txt
	$(PYTHON) -m dratank.results ss model build/signoff/phase-noise/spec/values.csv
	cp build/signoff/phase-noise/spec/model/ss/phase_noise_ss.png $(RESULTS)/phase_noise_ss.png

# Plant models of the logic bench, one from a model bench run at each corner, about 40 CPU-minutes a corner
# Each file names the run that wrote it. The three runs go side by side and share the ngspice queue.
PLANT_CORNERS := tt ss ff
plant-cases: layout
	@mkdir -p tests/cases build
	@$(call share,$(words $(PLANT_CORNERS))); for corner in $(PLANT_CORNERS); do \
		echo "plant-cases: model bench at $$corner"; \
		signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/signoff/plant-$$corner > build/plant-$$corner.txt 2>&1 & \
	done; wait; $(call unshare,$(words $(PLANT_CORNERS)))
	@for corner in $(PLANT_CORNERS); do \
		cp build/signoff/plant-$$corner/spec/model/$$corner/plant.json tests/cases/plant_$$corner.json || exit 1; \
		echo "plant-cases: tests/cases/plant_$$corner.json"; \
	done

# Logic bench alone, with the committed plant models
logic:
	signoff sim $(CONFIG) logic --out build/signoff/logic

# Stock OpenROAD flow on the logic, into build/flow, about 10 minutes on 2 cores
# Every run starts from an empty folder, because the flow does not rebuild after a change to its configuration.
FLOW_WORK := build/flow
FLOW_FINAL := $(FLOW_WORK)/results/sky130hd/dratank_ctrl/base/6_final
.PHONY: flow logic-delays flow-png
flow: $(FLOW_FINAL).odb

$(FLOW_FINAL).odb: rtl/dratank_ctrl.sv flow/config.mk flow/dratank_ctrl.sdc flow/run
	rm -rf $(FLOW_WORK)
	flow/run $(FLOW_WORK)

# Clock-to-output delays of the routed enables for the relock model, committed
logic-delays: $(FLOW_FINAL).odb
	$(PYTHON) -m dratank.flow delays $(FLOW_WORK) tests/cases/logic_delays.json

# Picture of the routed logic for the datasheet, committed with its generator layout/plot.py
# Only li1 to met5 are drawn, which keeps the picture under 150 kB.
ROUTING_LAYERS := 67/20,68/20,69/20,70/20,71/20,72/20
flow-png: $(FLOW_FINAL).odb
	$(KLAYOUT_PYTHON) layout/plot.py $(FLOW_FINAL).gds doc/dratank_ctrl_layout.png --width 600 --layers $(ROUTING_LAYERS)

# Whole transistor loop at tt under the RTL through d_cosim, one standby exit and its relock, on one core
# The RTL is copied and built in build/loop-logic, which then holds all that the deck needs to rerun by hand
# (cd build/loop-logic && ngspice -b loop_logic.sp). The run's figures go to results/loop-logic-tt.txt.
LOOP_LOGIC := build/loop-logic
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
.PHONY: loop-logic
loop-logic: $(CORE_GDS)
	@rm -rf $(LOOP_LOGIC) && mkdir -p $(LOOP_LOGIC) $(RESULTS)
	@echo "loop-logic: rtl/dratank_ctrl.sv for d_cosim, log in $(LOOP_LOGIC)/vlnggen.log"
	@cp rtl/dratank_ctrl.sv $(LOOP_LOGIC)/dratank_ctrl.v
	@cd $(LOOP_LOGIC) && ngspice -- $(VLNGGEN) -Wno-SYMRSVDWORD dratank_ctrl.v > vlnggen.log 2>&1; \
		test -f dratank_ctrl.so || { cat vlnggen.log; exit 1; }
	@echo "loop-logic: vco_core extracted into $(LOOP_LOGIC)"
	@signoff extract $(CONFIG) vco_core --to $(LOOP_LOGIC) --out build/signoff/loop-logic-extract > $(LOOP_LOGIC)/extract.log 2>&1 \
		|| { cat $(LOOP_LOGIC)/extract.log; exit 1; }
	@$(PYTHON) -m dratank.loop_logic prepare $(LOOP_LOGIC)
	@echo "loop-logic: ngspice benches/loop_logic.sp at tt, log in $(LOOP_LOGIC)/loop_logic.log"
	@cd $(LOOP_LOGIC) && /usr/bin/time -f "%e %U %S" -o time.txt ngspice -b loop_logic.sp > loop_logic.log 2>&1 \
		|| { tail -20 loop_logic.log; exit 1; }
	@status=0; $(PYTHON) -m dratank.loop_logic measure $(LOOP_LOGIC) > $(LOOP_LOGIC)/figures.txt || status=1; \
	{ echo "written by make loop-logic: ngspice benches/loop_logic.sp at tt in $(LOOP_LOGIC), schematic blocks with the extracted vco_core," \
		"RTL sha1 $$(sha1sum < $(LOOP_LOGIC)/dratank_ctrl.v | cut -c1-12), work tree on commit $$(git rev-parse --short HEAD)"; \
	  cat $(LOOP_LOGIC)/figures.txt; \
	  awk '{printf "ngspice_wall_s = %.0f\nngspice_cpu_s = %.0f\n", $$1, $$2 + $$3}' $(LOOP_LOGIC)/time.txt; \
	} > $(RESULTS)/loop-logic-tt.txt; \
	cat $(RESULTS)/loop-logic-tt.txt; exit $$status

# Full 64-code tail sweep at one corner, with its table and plot
tail-sweep:
	@mkdir -p $(RESULTS)
	$(PYTHON) -m dratank.sweep $(CORNER) $(RESULTS)

clean:
	rm -rf build spec
