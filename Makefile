# slow-ebb build and checks

PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/slow_ebb.toml

.PHONY: all sim check signoff trim-map crossings clean

all: check

$(VENV)/stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

trim-map:
	$(PYTHON) scripts/trim_map.py

# whole circuit on transistors at the typical corner: the trim search
sim:
	signoff sim $(CONFIG) trim --corner tt

check: $(VENV)/stamp
	$(VENV)/bin/python -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

# shortest benches at the corner crossings, outside CI; writes doc/crossings.md
crossings:
	$(PYTHON) scripts/crossings.py
