# tickcleantx: the project's targets. `make lane` runs the main job (the typical-corner lane and
# its eye plot); `make test` runs the project's own tests and then the sign-off.
PY ?= python3
CONFIG = signoff/tickcleantx.toml

.PHONY: lane lane-beh test unit signoff pending channel pi tail logic cosim clean

# the whole lane at typical, transistors: prints its figures and writes the far-end eye
lane:
	$(PY) benches/lane/lane.py --corner tt --plot doc/eye_tt.png

# the same lane on the behavioural views of the leaves (fast view while designing)
lane-beh:
	$(PY) benches/lane/lane.py --corner tt --view blocks/beh

channel:
	$(PY) benches/channel/channel_bench.py
	$(PY) benches/channel/plot_channel.py

pi:
	$(PY) benches/pi/pi_bench.py --corner ss_cold

tail:
	$(PY) benches/tail/tail_bench.py --corner ss_hot

logic:
	$(PY) benches/logic/logic_bench.py

cosim:
	$(PY) benches/cosim/cosim_check.py

# the project's own tests: measurement code on made-up waveforms, the co-simulation's bit order
unit:
	$(PY) -m pytest -q tests/unit
	$(PY) benches/cosim/cosim_check.py

# signoff's verdict is its last line; SIGNOFF FAIL or ERROR fails the target
signoff:
	@set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log; \
	last=$$(tail -n 1 build/signoff.log); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "make: $$last" >&2; exit 1;; esac

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

test: SHELL := /bin/bash
signoff: SHELL := /bin/bash
test:
	mkdir -p build
	$(MAKE) unit
	$(MAKE) signoff
	$(MAKE) pending

clean:
	rm -rf build spec
