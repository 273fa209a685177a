# Dratank build and check targets

CONFIG := signoff/dratank.toml
CORNER ?= tt
PYTHON ?= python3
RESULTS := results

.PHONY: setup results blocks check test signoff tail-sweep loop-two-run clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt

# Typical-corner benches, results table and plots
results:
	@mkdir -p $(RESULTS)
	@for bench in vco pump model loop; do \
		echo "results: bench $$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) > $(RESULTS)/$$bench-$(CORNER).txt || exit 1; \
		cat $(RESULTS)/$$bench-$(CORNER).txt; \
	done
	$(PYTHON) -m dratank.plots build/signoff/dratank.sim.vco build/signoff/dratank.sim.loop $(RESULTS) $(CORNER)

# Project tests, then the whole sign-off
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "signoff: open items in signoff/pending"
	@cat signoff/pending
	signoff run $(CONFIG)

# Block benches at every corner, one after the other
BLOCK_BENCHES := divider bias peak pump_dc
blocks:
	@mkdir -p $(RESULTS)
	@for bench in $(BLOCK_BENCHES); do for corner in tt ss ff; do \
		echo "blocks: bench $$bench at $$corner"; \
		signoff sim $(CONFIG) $$bench --corner $$corner -j 1 > /dev/null || exit 1; \
		grep -E '^[a-z][a-z0-9_]* += ' build/signoff/dratank.sim.$$bench/spec/$$bench/$$corner/run.log > $(RESULTS)/$$bench-$$corner.txt || exit 1; \
	done; done

# Settling with a behavioural oscillator and divider, and ten cycles on transistors, about 7 CPU-minutes
loop-two-run:
	@mkdir -p $(RESULTS)
	signoff sim $(CONFIG) loop_two_run --corner $(CORNER) > $(RESULTS)/loop_two_run-$(CORNER).txt
	cat $(RESULTS)/loop_two_run-$(CORNER).txt

# Full 64-code tail sweep at one corner, with its table and plot
tail-sweep:
	@mkdir -p $(RESULTS)
	$(PYTHON) -m dratank.sweep $(CORNER) $(RESULTS)

clean:
	rm -rf build spec
