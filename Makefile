SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: mixer test codes levels compression step tian cm-step lock clean

# Mixer bench at the typical corner: gain at codes 3 and 7, supply current
mixer:
	signoff sim signoff/gaymix.toml mixer --corner tt

# What CI runs: unit tests, then every sign-off configuration, then the open items
test:
	python3 -m pytest -q tests
	@mkdir -p build
	@set -o pipefail; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  /usr/bin/time -f "$$name: %U s user, %S s system, %e s wall" -o build/time-$$name.txt \
	    signoff run $$config 2>&1 | tee build/signoff-$$name.log || exit 1; \
	  cat build/time-$$name.txt; \
	done
	python3 scripts/cpu_time.py build/signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Sweeps outside CI, recorded in runs/ whether they pass or not
codes:
	@mkdir -p runs
	set -o pipefail; { echo "# made by make codes: trim codes 0 to 7 at 27 C and 1.8 V, schematic"; \
	  signoff sim signoff/gaymix.toml codes --corner tt,ss_cold,ff_hot --at temp=27 --at vdd=1.8; } | tee runs/codes.txt

levels:
	@mkdir -p runs
	set -o pipefail; { echo "# made by make levels: gain at -40 and -50 dBm, tt, code 3, schematic"; \
	  signoff sim signoff/gaymix.toml levels --corner tt; } | tee runs/levels.txt

step:
	@mkdir -p runs
	set -o pipefail; { echo "# made by make step: gain at the bench's time step and at half of it, tt, code 3, schematic"; \
	  signoff sim signoff/gaymix.toml step --corner tt; } | tee runs/step.txt

compression:
	@mkdir -p runs
	set -o pipefail; { echo "# made by make compression: gain at -40 and -22 dBm, tt, code 3, schematic"; \
	  signoff sim signoff/gaymix.toml compression --corner tt; } | tee runs/compression.txt

tian:
	@mkdir -p runs
	set -o pipefail; { echo "# made by make tian: CMFB phase margin by voltage injection and by Tian's method, code 0, schematic"; \
	  signoff sim signoff/gaymix.toml stability_tian --corner tt,ss_cold; } | tee runs/stability_tian.txt

cm-step:
	@mkdir -p runs
	set -o pipefail; { echo "# made by make cm-step: 150 uA common-mode step into op and on, codes 0, 3 and 7, every corner, schematic"; \
	  signoff sim signoff/gaymix.toml cm_step; } | tee runs/cm_step.txt

lock:
	signoff lock

clean:
	rm -rf build
