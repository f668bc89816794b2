# tickcleantx targets
# Every Python step runs in build/venv, which the first target that needs it makes from PyPI.
CONFIG = signoff/tickcleantx.toml
VENV = build/venv
STAMP = $(VENV)/.installed
PACKAGES = numpy scipy matplotlib cocotb pytest
BASE_PY := $(shell command -v python3)
export PATH := $(abspath $(VENV))/bin:$(PATH)
PY = python3

.PHONY: venv lane lane-beh model test unit signoff pending channel pi tail logic cosim flow crossed \
	clean group-blocks group-plain group-nets group-wires jitter-quiet plots mismatch \
	mismatch-sweep pi-corners pi-steps lane-prbs15 code-walk

venv: $(STAMP)

# Make the venv once; a machine without python3-venv fails here, before any simulation.
$(STAMP):
	@command -v ngspice >/dev/null || { echo "make: ngspice 45 is not on PATH" >&2; exit 1; }
	@command -v iverilog >/dev/null || { echo "make: iverilog is not on PATH" >&2; exit 1; }
	@$(BASE_PY) -m venv $(VENV) || { echo "make: python3 -m venv failed (Debian: apt-get install python3-venv)" >&2; exit 1; }
	$(VENV)/bin/pip install -q --disable-pip-version-check $(PACKAGES)
	@touch $@

# Whole lane at typical, transistors, with its far-end eye under build/
lane: $(STAMP)
	$(PY) benches/lane/lane.py --bench lane --corner tt --plot build/eye_tt.png

# Same lane on the behavioural views (fast view while designing)
lane-beh: $(STAMP)
	$(PY) benches/lane/lane.py --bench lane --corner tt --view blocks/beh

# Transistor runs, model and training only
model: $(STAMP)
	$(PY) benches/lane/lane.py --bench model --corner tt

channel: $(STAMP)
	$(PY) benches/channel/channel_bench.py
	$(PY) benches/channel/plot_channel.py

# The interpolator bench runs its four parts side by side; PI_JOBS = 1 runs them one at a time
# (the bench reads PI_JOBS from the environment too, so it also limits signoff's runs)
PI_JOBS ?= 4
pi: $(STAMP)
	$(PY) benches/pi/pi_bench.py --corner ss_cold --jobs $(PI_JOBS)

# Interpolator bench at the four corners (tt and ff_cold are outside CI, for the datasheet), one
# folder a corner under build/pi_corners/ with its commit, log and exit status
PI_CORNERS = tt ss_hot ss_cold ff_cold
pi-corners: $(addprefix pi-corner-,$(PI_CORNERS))

pi-corner-%: SHELL := /bin/bash
pi-corner-%: $(STAMP)
	@mkdir -p build/pi_corners/$* && git describe --always --dirty --abbrev=7 > build/pi_corners/$*/commit; \
	set -o pipefail; $(PY) benches/pi/pi_bench.py --corner $* --build pi_corners --jobs $(PI_JOBS) 2>&1 \
		| tee build/pi_corners/$*/command.log; \
	status=$$?; echo $$status > build/pi_corners/$*/exit; exit $$status

# Every step of the four corners' runs, plotted into doc/pi_steps.png
pi-steps: $(STAMP)
	$(PY) doc/pi_steps.py $(foreach c,$(PI_CORNERS),$(c)=build/pi_corners/$(c)) \
		--label "pi bench at $$(cat build/pi_corners/tt/commit)"

tail: $(STAMP)
	$(PY) benches/tail/tail_bench.py --corner ss_hot

# tx_lane taking one MAN_PI write down across the interpolator's seam, at one corner
WALK_CORNER ?= tt
code-walk: $(STAMP)
	$(PY) benches/code_walk/code_walk.py --corner $(WALK_CORNER)

# Mismatch seeds at one corner as CI runs them (two seeds; the lane at ss_cold)
MISMATCH_CORNER ?= ss_cold
mismatch: $(STAMP)
	$(PY) benches/mismatch/mismatch.py --corner $(MISMATCH_CORNER)

# Longer sweep, outside CI (results in doc/mismatch.md); JOBS=2 runs two seeds at once
SWEEP_CORNER ?= ss_cold
SWEEP_SEEDS ?= 8
JOBS ?= 1
mismatch-sweep: $(STAMP)
	$(PY) benches/mismatch/mismatch.py --corner $(SWEEP_CORNER) --seeds $(SWEEP_SEEDS) --lane none --build mismatch_sweep --jobs $(JOBS)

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

# One lane run by hand into FOLDER with OPTIONS, keeping its commit, log and exit status
LANE_RUN = mkdir -p $(1) && git describe --always --dirty --abbrev=7 > $(1)/commit; \
	set -o pipefail; $(PY) benches/lane/lane.py --bench lane $(2) 2>&1 | tee $(1)/command.log; \
	status=$$?; echo $$status > $(1)/exit; exit $$status

# Lane at tt with one block of the group at twice its own wire loads, one run a block (outside
# CI, about 20 CPU minutes each); benches/lane/margin_moves.py reads their command.logs
GROUP_BLOCKS = rtlatch cmlmux clkbuf8
group-blocks: $(addprefix group-block-,$(GROUP_BLOCKS))

group-block-%: SHELL := /bin/bash
group-block-%: $(STAMP)
	@$(call LANE_RUN,build/lane/tt_$*_wires2,--corner tt --block-wires $*=2)

# Lane at tt without any option, the reference of the one-part runs at the same commit
group-plain: SHELL := /bin/bash
group-plain: $(STAMP)
	@$(call LANE_RUN,build/lane/tt,--corner tt)

# Lane at tt with the nets between the group's blocks doubled alone: wire_scale_group = 2 with
# each block's own wire loads halved back to nominal
GROUP_NETS = build/lane/tt_wire_scale_group2_$(subst $(space),_,$(GROUP_BLOCKS:%=%_wires0.5))
space := $(subst ,, )
group-nets: SHELL := /bin/bash
group-nets: $(STAMP)
	@$(call LANE_RUN,$(GROUP_NETS),--corner tt --at wire_scale_group=2 \
		--block-wires $(GROUP_BLOCKS:%=%=0.5))

# Lane at every corner with the group's wire loads doubled (wire_scale_group = 2), one run a
# corner (outside CI since the third design review, 17 to 22 CPU minutes each at e7139d0);
# `make plots` reads their command.logs
GROUP_CORNERS = tt ss_hot ss_cold ff_cold
group-wires: $(addprefix group-wires-,$(GROUP_CORNERS))

group-wires-%: SHELL := /bin/bash
group-wires-%: $(STAMP)
	@$(call LANE_RUN,build/lane/$*_wire_scale_group2,--corner $* --at wire_scale_group=2)

# Lane at ss_hot with quiet supplies, for the near-end jitter budget (outside CI)
jitter-quiet: SHELL := /bin/bash
jitter-quiet: $(STAMP)
	@$(call LANE_RUN,build/lane/ss_hot_quiet,--corner ss_hot --quiet-supplies)

# Lane at tt with tx_core sending PRBS15 from reset in manual mode, the far end checked against
# PRBS15 (outside CI). Its commit, log and exit status go to build/lane/tt_prbs15_run, the
# simulation's files to build/lane/tt_prbs15
lane-prbs15: SHELL := /bin/bash
lane-prbs15: $(STAMP)
	@$(call LANE_RUN,build/lane/tt_prbs15_run,--corner tt --prbs 15)

# Datasheet plots and the margin tables from a sign-off run's spec folder
SPEC ?= build/signoff/tickcleantx/spec
plots: $(STAMP)
	$(PY) benches/lane/eyes.py $(SPEC) --eyes doc/eyes.png --scan doc/margin_scan.png
	$(PY) benches/lane/margin_moves.py $(SPEC) --group build/lane --blocks build/lane \
		--quiet build/lane/ss_hot_quiet --out doc/margin_moves.md --png doc/margin_moves.png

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
