.PHONY: flow

# the sequencer through the stock OpenROAD flow on sky130hd, into build/flow
flow:
	$(PYTHON) $(ROOT)/flow/run.py
