# ingamp: sign-off, tests and generated tables

SIGNOFF ?= signoff
TCLSH ?= tclsh
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test tcltest signoff pending trim-table plots clean

# A failed recipe must not leave a file that looks up to date
.DELETE_ON_ERROR:

# built views that the benches read
GDS := build/gds/ingamp_core.gds
EXTRACTED := build/extracted/ingamp_core.spice
MERGED := build/extracted/ingamp_core_merged.spice
COSIM := build/cosim/ingamp_ctrl_top.vvp
LAYOUT_SOURCES := $(filter-out layout/rules.py,$(wildcard layout/*.py))
CORE_SCHEMATIC := circuits/ingamp_core.spice $(shell sed -n 's/^\.include[ \t]*"\{0,1\}\([^" \t]*\).*/\1/p' circuits/ingamp_core.spice)

# targets of the model, the logic and the datasheet
include $(wildcard mk/*.mk)

# whole channel at tt, then the results table of that run
sim: $(MERGED) $(COSIM)
	$(SIGNOFF) sim signoff/ingamp.toml top --corner tt --out build/sim
	cat build/sim/spec/table.md

# what CI runs. The whole-channel run and each configuration's sign-off run side by side, since
# each spends minutes on one core (Magic's extraction, DRC, LVS, the fault runs) while the
# channel's benches fill the rest; each one's output is printed whole when it ends.
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-run/%,$(CONFIGS))
.PHONY: $(SIGNOFF_RUNS) run-times

test: $(MERGED) $(COSIM)
	@$(MAKE) --no-print-directory --output-sync=target -j$(words sim $(SIGNOFF_RUNS)) sim $(SIGNOFF_RUNS)
	@$(MAKE) --no-print-directory run-times rules pending tcltest

tcltest:
	$(TCLSH) tests/all.tcl

signoff: $(MERGED) $(COSIM)
	@$(MAKE) --no-print-directory --output-sync=target -j$(words $(SIGNOFF_RUNS)) $(SIGNOFF_RUNS)
	@$(MAKE) --no-print-directory run-times

$(SIGNOFF_RUNS): signoff-run/%: $(MERGED) $(COSIM)
	@echo "== signoff run signoff/$*.toml"
	@$(SIGNOFF) run signoff/$*.toml

run-times:
	@echo "== bench run times (s), from each run's deck and log"
	@for run in build/signoff/*/spec/*/*/; do \
		start=$$(stat -c %Y $$run/run.sp $$run/command.log.cmd 2>/dev/null | head -n 1); \
		stop=$$(stat -c %Y $$run/run.log $$run/post.log $$run/command.log 2>/dev/null | sort -n | tail -n 1); \
		[ -n "$$start" ] && [ -n "$$stop" ] && echo "$$run $$((stop - start))" || echo "$$run no timestamps"; \
	done

# drawn core, from the kit's PCells and the bank sizes in the varactor circuit (build/gds is never committed)
.PHONY: layout
layout: $(GDS)

$(GDS): $(LAYOUT_SOURCES) circuits/ingamp_varactor.spice
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/ingamp_core.py

# Magic gives every drawn finger its own device. With the 5380 varactor fingers apart, ac_core
# took 71 s at tt instead of 2 s, so the sign-off simulates the core with the fingers of each
# schematic instance merged. Separate instances stay apart, each with its own mismatch.
.PHONY: merge
merge: $(MERGED)

$(MERGED): $(GDS) $(CORE_SCHEMATIC) signoff/ingamp_core.toml scripts/merge_fingers.tcl scripts/model_range.tcl
	$(SIGNOFF) extract -D merged= signoff/ingamp_core.toml ingamp_core
	$(TCLSH) scripts/merge_fingers.tcl $(EXTRACTED) circuits/ingamp_core.spice $@

# configuration logic for the whole-channel bench's d_cosim (Icarus)
.PHONY: cosim
cosim: $(COSIM)

$(COSIM): benches/top_ctrl.sv logic/ingamp_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s ingamp_ctrl_top benches/top_ctrl.sv logic/ingamp_ctrl.sv

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# EMG band edge against code at tt, for the trim procedure
trim-table: $(MERGED)
	$(TCLSH) trim/make_table.tcl

# datasheet plots (needs gnuplot)
plots:
	$(TCLSH) doc/plots.tcl

# LU.b and wide-metal spacing on the drawn core, alongside the kit's deck, then the model range
# of every MOS device in the circuits and in the merged extraction; both run before either fails
.PHONY: rules
rules: $(GDS) $(MERGED)
	@status=0; \
	echo "$(PYTHON_EXE) layout/rules.py $(GDS) ingamp_core"; \
	$(PYTHON_EXE) layout/rules.py $(GDS) ingamp_core || status=1; \
	echo "$(TCLSH) scripts/model_range.tcl circuits/*.spice $(MERGED)"; \
	$(TCLSH) scripts/model_range.tcl $(wildcard circuits/*.spice) $(MERGED) || status=1; \
	exit $$status

clean:
	rm -rf build

# each block's shortest bench once at the crossings of the corners' ranges (outside CI);
# one corner a job, each corner's benches in turn
CROSSINGS := ss_cold_low ff_hot_low ff_cold_high ss_bcs ff_wcs
CROSSING_BENCHES := supply ac_emg ac_eog margins stb_cmfb startup trim
.PHONY: crossings
crossings: $(MERGED)
	@rm -rf build/crossings
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
		( for bench in $(CROSSING_BENCHES); do \
			$(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$corner-$$bench \
				> build/crossings/$$corner-$$bench.log 2>&1 \
				&& grep "^$$bench $$corner" build/crossings/$$corner-$$bench.log > build/crossings/$$corner-$$bench.result \
				|| echo "$$bench $$corner: FAILED, see build/crossings/$$corner-$$bench.log" > build/crossings/$$corner-$$bench.result; \
		done ) & \
	done; wait
	@cat build/crossings/*.result | tee build/crossings/results.txt

# picture of the drawn core for the README
.PHONY: layout-plot
layout-plot: $(GDS)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) doc/layout_png.py
