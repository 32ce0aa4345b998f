SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout mixer test codes levels compression step tian cm-step quad-gaps drift bias crossings noise lock clean

# Core layout: build/layout/core.mag and core.gds
layout:
	$(MAGIC) layout/core.tcl </dev/null
	test -s build/layout/core.gds

# Mixer bench at the typical corner: gain at codes 3 and 7, supply current
mixer:
	signoff sim signoff/gaymix.toml mixer --corner tt

# What CI runs: unit tests, the layout, then every sign-off configuration, then the open items
test:
	python3 -m pytest -q tests
	$(MAKE) layout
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

# Runs outside CI, recorded in runs/ whether they pass or not
NETLIST = $(if $(findstring --schematic,$(BENCH)),schematic core,extracted core)
RECORD = @mkdir -p runs; set -o pipefail; \
  { echo "\# made by make $@: $(ABOUT), $(NETLIST)"; signoff sim signoff/gaymix.toml $(BENCH); } \
  | tee runs/$(firstword $(BENCH)).txt

codes: BENCH = codes --corner tt,ss_cold,ff_hot --at temp=27 --at vdd=1.8
codes: ABOUT = trim codes 0 to 7 at 27 C and 1.8 V
levels: BENCH = levels --corner tt
levels: ABOUT = gain at -40 and -50 dBm, tt, code 3
step: BENCH = step --corner tt
step: ABOUT = gain at the bench's time step and at half of it, tt, code 3
compression: BENCH = compression --corner tt,ss_cold,ss_hot
compression: ABOUT = gain at -40 and -22 dBm, code 3
tian: BENCH = stability_tian --corner tt,ss_cold
tian: ABOUT = CMFB phase margin by voltage injection and by Tian's method, code 0
cm-step: BENCH = cm_step
cm-step: ABOUT = 150 uA common-mode step into op and on, codes 0, 3 and 7, every corner
quad-gaps: BENCH = quad_gaps --schematic
quad-gaps: ABOUT = quad current a side over the LO period at -22 dBm, code 3, every corner
drift: BENCH = drift --schematic --at vdd=1.71,1.89
drift: ABOUT = drift terms at every corner and both supply ends, code 3
bias: BENCH = bias --schematic
bias: ABOUT = bias currents at both supply ends, the pair's margin over 2 Id/gm, every corner

codes levels step compression tian cm-step quad-gaps drift bias:
	$(RECORD)

# Shortest bench of each block at the crossings of the ranges, one run a corner.
# The trim rows' supply sweep is held to the corners' 1.71 V.
CROSSING_BENCHES = startup stability mixer op s11 trim
crossings:
	@mkdir -p runs; set -o pipefail; \
	{ echo "# made by make $@: $(CROSSING_BENCHES) at ss_cold_res_low and ff_hot_res_high, 1.71 V, extracted core"; \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner ss_cold_res_low,ff_hot_res_high \
	    --samples 0 --at vdd=1.71 -j 4; } | tee runs/crossings.txt

# Device shares of the IF noise in each held LO state, and the kit's poly resistor noise
noise:
	@mkdir -p runs; set -o pipefail; \
	{ echo "# made by make $@: device shares of the output noise at 264 MHz in each held LO state, tt, code 3, estimate from .noise, schematic core, whose device names the grouping reads"; \
	  signoff sim signoff/gaymix.toml noise_split poly_noise --corner tt --schematic -j 1 --out build/noise && \
	  grep -v ' = ' build/noise/spec/noise_split/tt/post.log; } | tee runs/noise.txt

lock:
	signoff lock

clean:
	rm -rf build
