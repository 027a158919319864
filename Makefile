# ingamp: sign-off, tests and generated tables

SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test tcltest signoff pending trim-table clean

# whole channel at tt, then the results table of that run
sim:
	$(SIGNOFF) sim signoff/ingamp.toml top --corner tt --out build/sim
	cat build/sim/spec/table.md

# what CI runs
test: tcltest signoff pending

tcltest:
	$(TCLSH) tests/all.tcl

signoff:
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# EMG band edge against code at tt, for the trim procedure
trim-table:
	$(TCLSH) trim/make_table.tcl

clean:
	rm -rf build
