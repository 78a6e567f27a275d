# slow-ebb build and checks

PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/slow_ebb.toml
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all sim check signoff long trim-map bank-weights model-params logic flow plots crossings layout layout-png clean

all: check

$(VENV)/stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

trim-map:
	$(PYTHON) scripts/trim_map.py

# the drawn blocks, never committed
BLOCKS := core comparator schmitt_nol bias range_latch

layout: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/parts.py
	$(LAYOUT_PYTHON) layout/$*.py $@

# pictures of the drawn blocks for the documents
layout-png: layout
	$(foreach b,$(BLOCKS),$(LAYOUT_PYTHON) scripts/layout_png.py build/gds/$(b).gds --cell $(b) --out doc/$(b)_layout.png $(if $(filter core,$(b)),,--width 600) &&) true

# Fit of the drawn bank from a scan of every bank value at the three corners, then the trim
# map. The scan runs through a configuration written here, which adds its deck to the core's.
SCAN_CONFIG := build/bank_scan/core.toml

# The 1 kHz map also needs the Rd string's share of Cd, from whole-oscillator periods at the
# empty and the full bank.
SHARE_CONFIG := build/share/slow_ebb.toml

bank-weights: layout
	mkdir -p $(dir $(SCAN_CONFIG)) $(dir $(SHARE_CONFIG))
	printf 'include = "signoff/core.toml"\n\n[[bench]]\nname = "scan"\ndeck = "benches/bank_scan.sp"\n' > $(SCAN_CONFIG)
	signoff sim $(SCAN_CONFIG) scan -j 3 --out build/bank_scan/runs
	$(PYTHON) scripts/bank_fit.py $(foreach c,tt ss_cold ff_hot,$(c)=build/bank_scan/runs/spec/scan/$(c))
	printf 'include = "signoff/slow_ebb.toml"\n\n[[bench]]\nname = "share"\ncommand = "python3 benches/share.py"\ncell = ["core", "comparator", "schmitt_nol", "bias", "range_latch"]\nminutes = 20\n' > $(SHARE_CONFIG)
	signoff sim $(SHARE_CONFIG) share -j 3 --out build/share/runs
	$(PYTHON) scripts/share_fit.py $(foreach c,tt ss_cold ff_hot,$(c)=build/share/runs/spec/share/$(c))
	$(PYTHON) scripts/trim_map.py

# model parameters fitted at the three corners in both ranges, for the logic bench (the
# calibrate rows run both ranges by themselves)
model-params: layout
	signoff sim $(CONFIG) calibrate -j 3 --out build/model_params
	$(foreach c,tt ss_cold ff_hot,cp build/model_params/spec/calibrate/$(c)/osc_params.txt tb/params/$(c).txt;)
	$(foreach c,tt ss_cold ff_hot,cp build/model_params/spec/calibrate/$(c)_range_1k_1/osc_params_1k.txt tb/params/$(c)_1k.txt;)

# logic bench and reset test of the calibration logic in Icarus
logic:
	$(PYTHON) tb/logic.py

# stock OpenROAD flow of the calibration logic, into build/flow
flow:
	$(PYTHON) flow/report.py

# Datasheet curves of both ranges. The drift, supply and bank benches run here, each range
# into its own folder of build/plots (emptied first), then the script draws them into
# $(PLOTS_DOC). One run at a time, since the drift bench simulates three temperatures at once.
# signoff sim exits 1 when a row misses (the raw drift row does, a tool problem), so its exit
# is ignored; the script fails on any run folder or figure that is missing.
PLOTS := build/plots
PLOTS_DOC := doc
LONG_1K := signoff/long/slow_ebb_1k.toml

plots: layout $(VENV)/stamp
	rm -rf $(PLOTS)/10k $(PLOTS)/1k
	-signoff sim $(CONFIG) drift supply bank --corner tt,ss_cold,ff_hot -j 1 --out $(PLOTS)/10k
	-signoff sim $(LONG_1K) drift supply --corner tt,ss_cold,ff_hot --at range_1k=1 -j 1 --out $(PLOTS)/1k
	$(VENV)/bin/python scripts/datasheet_plots.py --spec-10k $(PLOTS)/10k/spec --spec-1k $(PLOTS)/1k/spec \
		--out $(PLOTS_DOC)

# whole circuit on transistors at the typical corner: the trim search
sim: layout
	signoff sim $(CONFIG) trim --corner tt

check: $(VENV)/stamp
	PYTHON_EXE=$(LAYOUT_PYTHON) $(VENV)/bin/python -m pytest -q tests

signoff: layout
	signoff run signoff/core.toml
	signoff run $(CONFIG)

# Rows of our own outside CI: the longest rows of the 1 kHz range and the trim reach at the
# crossings of the corners in both ranges (the README records their last results)
long: layout
	signoff run signoff/long/slow_ebb_1k.toml
	signoff run signoff/long/crossings.toml
	signoff run signoff/long/crossings_1k.toml

clean:
	rm -rf build

# shortest benches at the corner crossings, outside CI; writes doc/crossings.md
crossings:
	$(PYTHON) scripts/crossings.py
