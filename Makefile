# tickcleantx targets
# Every Python step runs in build/venv, which the first target that needs it makes from PyPI.
CONFIG = signoff/tickcleantx.toml
VENV = build/venv
STAMP = $(VENV)/.installed
PACKAGES = numpy scipy matplotlib cocotb pytest
BASE_PY := $(shell command -v python3)
export PATH := $(abspath $(VENV))/bin:$(PATH)
PY = python3

.PHONY: venv lane lane-beh model test unit signoff pending channel pi tail logic cosim flow crossed clean

venv: $(STAMP)

# Make the venv once; a machine without python3-venv fails here, before any simulation.
$(STAMP):
	@command -v ngspice >/dev/null || { echo "make: ngspice 45 is not on PATH" >&2; exit 1; }
	@command -v iverilog >/dev/null || { echo "make: iverilog is not on PATH" >&2; exit 1; }
	@$(BASE_PY) -m venv $(VENV) || { echo "make: python3 -m venv failed (Debian: apt-get install python3-venv)" >&2; exit 1; }
	$(VENV)/bin/pip install -q --disable-pip-version-check $(PACKAGES)
	@touch $@

# Whole lane at typical, transistors; writes the far-end eye
lane: $(STAMP)
	$(PY) benches/lane/lane.py --bench lane --corner tt --plot doc/eye_tt.png

# Same lane on the behavioural views (fast view while designing)
lane-beh: $(STAMP)
	$(PY) benches/lane/lane.py --bench lane --corner tt --view blocks/beh

# Transistor runs, model and training only
model: $(STAMP)
	$(PY) benches/lane/lane.py --bench model --corner tt

channel: $(STAMP)
	$(PY) benches/channel/channel_bench.py
	$(PY) benches/channel/plot_channel.py

pi: $(STAMP)
	$(PY) benches/pi/pi_bench.py --corner ss_cold

tail: $(STAMP)
	$(PY) benches/tail/tail_bench.py --corner ss_hot

logic: $(STAMP)
	$(PY) benches/logic/logic_bench.py

cosim: $(STAMP)
	$(PY) benches/cosim/cosim_check.py

# tx_core through OpenROAD-flow-scripts on asap7 ($$FLOW_HOME), timed at the slow and fast corners
flow: $(STAMP)
	$(PY) flow/flow.py

# Block benches at the crossed corners (outside CI; results in doc/crossed_corners.md)
crossed: $(STAMP)
	$(PY) benches/crossed/crossed.py

# Own tests: measurement code on made-up waveforms, the co-simulation's bit order
unit: $(STAMP)
	$(PY) -m pytest -q tests/unit
	$(PY) benches/cosim/cosim_check.py

# Only signoff's last line counts: FAIL or ERROR fails the target
signoff: SHELL := /bin/bash
signoff: $(STAMP)
	@mkdir -p build
	@set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log; \
	last=$$(tail -n 1 build/signoff.log); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "make: $$last" >&2; exit 1;; esac

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

test: $(STAMP)
	$(MAKE) unit
	$(MAKE) signoff
	$(MAKE) pending

clean:
	rm -rf build spec
