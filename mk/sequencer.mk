ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
IVERILOG ?= iverilog
VVP ?= vvp

SEQUENCER_RTL := $(ROOT)/rtl/sequencer.sv

$(ROOT)/build/sequencer.vvp: $(SEQUENCER_RTL) $(ROOT)/rtl/sequencer_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

$(ROOT)/build/tb_sequencer.vvp: $(ROOT)/sim/tb_sequencer.sv $(SEQUENCER_RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

$(ROOT)/build/tb_sequencer_reset.vvp: $(ROOT)/sim/tb_sequencer_reset.sv $(SEQUENCER_RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

.PHONY: sequencer logic-bench logic-reset

sequencer: $(ROOT)/build/sequencer.vvp

logic-bench: $(ROOT)/build/tb_sequencer.vvp
	@$(VVP) -n $<

logic-reset: $(ROOT)/build/tb_sequencer_reset.vvp
	@$(VVP) -n $<
