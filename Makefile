SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: mixer test lock clean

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

lock:
	signoff lock

clean:
	rm -rf build
