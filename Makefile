SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout mixer test codes codes-hot mismatch-hot levels compression two-tone level-sweep step op-step op-settling tian cm-step quad-gaps drift bias crossings noise budget cmfb-taps model model-codes plots area if-offset s11-band if-response temperature lo-drive lock clean

# Mixer bench at the typical corner, on the drawn core: gain at codes 3 and 7, supply current
mixer: layout
	signoff sim signoff/gaymix.toml mixer --corner tt

# Layouts: build/layout/NAME.gds, with each top cell's .mag files in build/layout/NAME/
# Magic exits 0 when its script fails, so each GDS is removed first and tested after.
layout:
	rm -f build/layout/core.gds build/layout/ifbuf.gds build/layout/bias.gds
	$(MAGIC) layout/core.tcl </dev/null
	test -s build/layout/core.gds
	$(MAGIC) layout/ifbuf.tcl </dev/null
	test -s build/layout/ifbuf.gds
	$(MAGIC) layout/bias.tcl </dev/null
	test -s build/layout/bias.gds

# What CI runs: unit tests, the layout, then every sign-off configuration, then the open items
test:
	python3 -m pytest -q tests
	$(MAKE) layout
	@mkdir -p build
	@# The configurations run side by side, each into its own build/signoff folder,
	@# since the drawn core's checks are mostly single-threaded.
	@pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  /usr/bin/time -f "$$name: %U s user, %S s system, %e s wall" -o build/time-$$name.txt \
	    signoff run $$config > build/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/signoff-$$name.log build/time-$$name.txt; \
	done; \
	exit $$status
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

# The codes and a mismatch run where the load carries the most current
codes-hot: layout
	@mkdir -p runs; set -o pipefail; \
	{ echo "# made by make $@: trim codes 0 to 7 at ff, 85 C and 1.71 V, extracted core"; \
	  signoff sim signoff/gaymix.toml codes --corner ff_hot --at temp=85 --at vdd=1.71 --out build/codes_hot; } \
	  | tee runs/codes_hot.txt
mismatch-hot: layout
	@mkdir -p runs; set -o pipefail; \
	{ echo "# made by make $@: trim bench over 10 mismatch samples at ff, 85 C and 1.71 V (code picked at 27 C and 1.8 V for each sample), extracted core"; \
	  signoff sim signoff/gaymix.toml trim --corner ff_hot --samples 10 --at temp=85 --at vdd=1.71 -j 4 --out build/mismatch_hot; } \
	  | tee runs/mismatch_hot.txt
levels: BENCH = levels --corner tt
levels: ABOUT = gain at -40 and -50 dBm, tt, code 3
step: BENCH = step --corner tt,ss_cold,ff_hot -j 2
step: ABOUT = gain at the mixer testbench's largest time step and at half of it, code 3
compression: BENCH = compression --corner tt,ss_cold,ss_hot
compression: ABOUT = gain at -40 and -22 dBm, code 3
two-tone: BENCH = two_tone --corner ss_cold
two-tone: ABOUT = IF tones and IM3 of two -22 dBm tones, IM3 slope from a -40 dBm pair, trimmed code
level-sweep: BENCH = level_sweep --corner ss_cold,ss_hot -j 2
level-sweep: ABOUT = gain from -40 dBm up until it falls 1.5 dB, P1dB, trimmed code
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

s11-band: BENCH = s11_band --corner tt,ss_cold,ff_hot -j 2
s11-band: ABOUT = S11 at 3.168, 3.300, 3.432, 3.564 and 3.696 GHz, worse LO state, code 3
if-response: BENCH = if_response --corner tt
if-response: ABOUT = conversion gain at IF from 66 to 528 MHz in 66 MHz steps, RF at 3.696 GHz less the IF, tt, code 3

# Records on the drawn core, then on the schematic core
codes levels step compression two-tone level-sweep tian cm-step s11-band if-response: layout
	$(RECORD)

quad-gaps drift bias:
	$(RECORD)

# Op bench at its own largest time step against half of it, and after its own settling
# against 49.24 ns (thirteen IF periods) of settling. signoff sim exits 1 on the rows
# that are pending, so the comparison decides.
OP_STEP = $$(sed -n 's/^\.param tstep_max=\([0-9.]*\)p$$/\1/p' benches/op.sp)
OP_SETTLE = $$(sed -n 's/^\.param tsettle=\([0-9.]*n\) .*/\1/p' benches/op.sp)
OP_LONG_SETTLE = 49.2424n
op-step: layout
	@mkdir -p runs; set -o pipefail; step=$(OP_STEP); test -n "$$step"; half=$$(awk "BEGIN { print $$step / 2 }"); \
	{ echo "# made by make $@: op bench at $${step}p and at $${half}p largest time step, codes 3, 0 and 7, tt, ss_cold and ff_hot, extracted core"; \
	  signoff sim signoff/gaymix.toml op --corner tt,ss_cold,ff_hot --at tstep_max=$${step}p,$${half}p -j 2 --out build/op_step; \
	  python3 -m gaymix.op_compare build/op_step/spec/op tstep_max $${step}p $${half}p; } | tee runs/op_step.txt

op-settling: layout
	@mkdir -p runs; set -o pipefail; settle=$(OP_SETTLE); test -n "$$settle"; \
	{ echo "# made by make $@: op bench after $$settle and after $(OP_LONG_SETTLE) of settling, codes 3, 0 and 7, every corner, extracted core"; \
	  signoff sim signoff/gaymix.toml op --at tsettle=$$settle,$(OP_LONG_SETTLE) -j 2 --out build/op_settling; \
	  python3 -m gaymix.op_compare build/op_settling/spec/op tsettle $$settle $(OP_LONG_SETTLE); } | tee runs/op_settling.txt

# Untrimmed IF offset over mismatch samples, with their mean and standard deviation
if-offset: layout
	@mkdir -p runs; set -o pipefail; \
	{ echo "# made by make $@: DC offset ifp - ifn, LO running, RF idle, code 3, 10 mismatch samples at tt, extracted core"; \
	  signoff sim signoff/gaymix.toml if_offset --corner tt --samples 10 -j 2 --out build/if_offset && \
	  python3 -m gaymix.samples build/if_offset/spec/if_offset offset_mv 10; } | tee runs/if_offset.txt

# Drawn core's bounding box and each block's device area
area: layout
	@mkdir -p runs; set -o pipefail; \
	{ echo "# made by make $@: drawn core's bounding box from build/layout/core.gds, device area of each block from cells/"; \
	  python3 -m gaymix.area; } | tee runs/area.txt

# Shortest bench of each block at the crossings of the ranges, one run a corner.
# The trim rows' supply sweep is held to the corners' 1.71 V.
CROSSING_BENCHES = startup stability mixer if_band op s11 trim
crossings: layout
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

# Gain spread budget from the last sign-off run (make test), the temperature run (make
# temperature) and the codes record (make codes). A missing or garbled input stops it
# before the record is written. A place whose terms do not add up to its spread is named
# in the record, and the target still succeeds.
budget:
	@mkdir -p build runs
	python3 -m gaymix.budget build/signoff/gaymix --temperature build/temperature --codes runs/codes.txt > build/budget.txt
	{ echo "# made by make $@: gain spread terms from the sign-off run's trim bench and rows, the temperature run and runs/codes.txt, extracted core"; \
	  cat build/budget.txt; } > runs/budget.txt
	@cat runs/budget.txt

# Model bench with the core's CMFB reference on each bias line, at ss_hot and tt
cmfb-taps: layout
	scripts/cmfb_taps.sh

# Model figures at every corner, for the datasheet, and beside the transistors at three codes
model: BENCH = model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3
model: ABOUT = model bench at every corner (block runs, the fit, the whole-mixer level sweep)
model-codes: BENCH = model_codes --corner tt,ss_cold,ff_hot --at temp=27 --at vdd=1.8 -j 3
model-codes: ABOUT = model and one whole-mixer transient at codes 0, 3 and 7, 27 C and 1.8 V
model model-codes: layout
	$(RECORD)

# Datasheet curves and rows table, from the records in runs/ and the last sign-off run
plots:
	python3 scripts/datasheet_plots.py
	python3 scripts/datasheet_table.py

# Trimmed gain over temperature at both supply ends, code picked at 27 C and 1.8 V.
# ss_cold and ff_hot stand for ss and ff, since ss_hot and ff_cold have the same process,
# res and cap and the run sets the temperature and supply. ss and ff run at three
# temperatures, since all five at every corner would take about 80 minutes of one core.
# signoff sim exits 1 at ss and ff, where it judges trim_target, a row of tt alone, so
# both runs are made whatever the other's status, and the target fails if either does.
temperature: layout
	@mkdir -p runs; set -o pipefail; \
	{ echo "# made by make $@: trimmed gain at 1.71 and 1.89 V, tt at -40, 0, 27, 55 and 85 C, ss_cold and ff_hot (the process, res and cap of ss and ff) at -40, 27 and 85 C, extracted core"; \
	  signoff sim signoff/gaymix.toml trim --corner tt --at temp=-40,0,27,55,85 --at vdd=1.71,1.89 \
	    --samples 0 -j 2 --out build/temperature/tt; typical=$$?; \
	  signoff sim signoff/gaymix.toml trim --corner ss_cold,ff_hot --at temp=-40,27,85 --at vdd=1.71,1.89 \
	    --samples 0 -j 2 --out build/temperature/corners; corners=$$?; \
	  [ $$typical -eq 0 ] && [ $$corners -eq 0 ]; } | tee runs/temperature.txt

# Gain at code 3 with the LO at its nominal 0 dBm and 3 dB under it. No row judges this
# bench, so the comparison decides.
LO_AMP = $$(sed -n 's/^\.param lo_amp=\([0-9.]*\)$$/\1/p' benches/mixer_circuit.sp)
lo-drive: layout
	@mkdir -p runs; set -o pipefail; nominal=$(LO_AMP); \
	[ -n "$$nominal" ] || { echo "benches/mixer_circuit.sp has no .param lo_amp" >&2; exit 1; }; \
	reduced=$$(awk "BEGIN { printf \"%.4f\", $$nominal * 10 ^ (-3 / 20) }"); \
	{ echo "# made by make $@: conversion gain at code 3 with the LO at 0 dBm (lo_amp=$$nominal) and 3 dB under it (lo_amp=$$reduced), tt, ss_cold and ff_hot, extracted core"; \
	  signoff sim signoff/gaymix.toml mixer_code3 --corner tt,ss_cold,ff_hot --at lo_amp=$$nominal,$$reduced \
	    -j 2 --out build/lo_drive && \
	  python3 -m gaymix.lo_drive build/lo_drive/spec/mixer_code3 $$nominal $$reduced; } | tee runs/lo_drive.txt

lock:
	signoff lock

clean:
	rm -rf build
