# logic targets, included by the Makefile

.PHONY: logic-bench logic-flow logic-cosim

# self-checking bench around the model and the reset test
logic-bench:
	$(SIGNOFF) sim signoff/ingamp.toml logic --corner tt --out build/logic-bench

# ingamp_ctrl through the stock OpenROAD flow, timed at the slow and fast corners
logic-flow:
	$(SIGNOFF) sim signoff/ingamp.toml flow --corner tt --out build/logic-flow

# ingamp_ctrl alone for d_cosim (simulation="ivlng")
logic-cosim: build/cosim/ingamp_ctrl

build/cosim/ingamp_ctrl: logic/ingamp_ctrl.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ logic/ingamp_ctrl.sv
