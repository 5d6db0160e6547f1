CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: modulator test pytest signoff loop-sweep crossings clean

modulator:
	signoff sim signoff/bazel.toml modulator --corner tt

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet pytest numpy

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

# Loop-weight sweep of the real-number model, recorded in doc/loop_weight.md
loop-sweep: $(PYTHON)
	mkdir -p build
	$(PYTHON) scripts/loop_sweep.py --weights 0.05 0.06 0.08 0.1 0.12 0.15 0.1667 0.2 0.23 0.25 0.3 0.4 0.6 1 \
		--noise-weights 0.1 0.15 0.1667 0.2 0.4 1 > build/loop_sweep.txt
	cat build/loop_sweep.txt

# Block benches at the crossings of the specification's ranges, outside CI, recorded in
# doc/crossings.md
CROSSING_CORNERS := slow,fast_hot_low,slow_bcs,fast_wcs
CROSSING_BENCHES := integrator comparator comparator_weight comparator_noise doubler level_shifter switch_leakage gate_stress
crossings:
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j 2 --out build/crossings
	cat build/crossings/spec/table.md

clean:
	rm -rf build
