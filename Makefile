CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: modulator test pytest layout wide-spacing signoff loop-sweep crossings transfer plots clean

# Whole modulator and the model at the typical corner, with the rows on its figures
modulator: layout $(PYTHON)
	signoff sim signoff/bazel.toml modulator --corner tt --out build/modulator
	cat build/modulator/spec/table.md

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet pytest numpy klayout

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# Drawn blocks, GDS from the klayout.db scripts in layout/
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
LAYOUTS := build/layout/integrator1.gds build/layout/comparator.gds
build/layout/%.gds: layout/%.py
	$(KLAYOUT) $<

layout: $(LAYOUTS)

# The kit's wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f) on the drawn blocks. The kit's DRC
# deck reported none of them on small layouts that break them, so this stands in for them.
wide-spacing: layout $(PYTHON)
	$(PYTHON) scripts/wide_spacing.py $(LAYOUTS)

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest layout wide-spacing signoff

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
crossings: layout
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j 2 --out build/crossings
	cat build/crossings/spec/table.md

# Modulator bench at -0.15 full scale, outside CI, for the transfer plot in doc/
transfer: layout $(PYTHON)
	signoff sim signoff/transfer/transfer.toml transfer --corner tt --out build/transfer

# Datasheet plots in doc/, from the run folders of the last sign-off run and of `make transfer`
PLOT_VENV := build/plot-venv
MODULATOR_RUN := build/signoff/bazel/spec/modulator/tt
DOUBLER_RUN := build/signoff/bazel/spec/doubler/tt
TRANSFER_RUN := build/transfer/spec/transfer/tt
$(PLOT_VENV)/bin/python:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/python -m pip install --quiet numpy matplotlib klayout

plots: $(PLOT_VENV)/bin/python layout
	$(PLOT_VENV)/bin/python scripts/plot_modulator.py --modulator $(MODULATOR_RUN) --doubler $(DOUBLER_RUN) --out doc
	$(PLOT_VENV)/bin/python scripts/plot_model.py --run build/signoff/bazel/spec --transfer $(TRANSFER_RUN) --out doc
	$(PLOT_VENV)/bin/python scripts/plot_layout.py build/layout/integrator1.gds doc/integrator1_layout.png --width 480
	$(PLOT_VENV)/bin/python scripts/plot_layout.py build/layout/comparator.gds doc/comparator_layout.png --width 320

clean:
	rm -rf build
