# datasheet targets, included by the Makefile

DATASHEET_SIGNOFF ?= build/signoff

.PHONY: datasheet datasheet-table datasheet-plots

# results table of the last sign-off of both configurations
datasheet-table:
	$(TCLSH) scripts/datasheet_table.tcl --signoff $(DATASHEET_SIGNOFF)

# plots from the waveforms and values of the last sign-off, without new runs
datasheet-plots:
	$(TCLSH) doc/plots.tcl --signoff $(DATASHEET_SIGNOFF)/ingamp --from-signoff 1

datasheet: datasheet-table datasheet-plots
