# logic targets, included by the Makefile

.PHONY: logic-bench logic-flow

# self-checking bench around the model and the reset test
logic-bench:
	$(SIGNOFF) sim signoff/ingamp.toml logic --corner tt --out build/logic-bench

# ingamp_ctrl through the stock OpenROAD flow, timed at the slow and fast corners
logic-flow:
	$(SIGNOFF) sim signoff/ingamp.toml flow --corner tt --out build/logic-flow
