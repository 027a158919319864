# ingamp: sign-off, tests and generated tables

SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test tcltest signoff pending trim-table plots clean

# whole channel at tt, then the results table of that run
sim:
	$(SIGNOFF) sim signoff/ingamp.toml top --corner tt --out build/sim
	cat build/sim/spec/table.md

# what CI runs
test: signoff pending tcltest

tcltest:
	$(TCLSH) tests/all.tcl

signoff:
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config; \
	done
	@echo "== bench run times (s), from each run's deck and log"
	@for run in build/signoff/*/spec/*/*/; do \
		start=$$(stat -c %Y $$run/run.sp $$run/command.log.cmd 2>/dev/null | head -n 1); \
		stop=$$(stat -c %Y $$run/run.log $$run/post.log $$run/command.log 2>/dev/null | sort -n | tail -n 1); \
		[ -n "$$start" ] && [ -n "$$stop" ] && echo "$$run $$((stop - start))" || echo "$$run no timestamps"; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# EMG band edge against code at tt, for the trim procedure
trim-table:
	$(TCLSH) trim/make_table.tcl

# datasheet plots (needs gnuplot)
plots:
	$(TCLSH) doc/plots.tcl

clean:
	rm -rf build
