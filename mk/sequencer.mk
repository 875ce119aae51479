ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
IVERILOG ?= iverilog
VVP ?= vvp

SEQUENCER_RTL := $(ROOT)/rtl/sequencer.sv
MODEL_RTL := $(ROOT)/model/hall_fe_model.sv
MODEL_INCLUDES := $(ROOT)/model/parameter_file.svh
MODEL_PARAMS ?= $(ROOT)/tests/cases/model_params_tt.txt

$(ROOT)/build/sequencer.vvp: $(SEQUENCER_RTL) $(ROOT)/rtl/sequencer_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

$(ROOT)/build/tb_sequencer.vvp: $(ROOT)/sim/tb_sequencer.sv $(SEQUENCER_RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

$(ROOT)/build/tb_sequencer_reset.vvp: $(ROOT)/sim/tb_sequencer_reset.sv $(SEQUENCER_RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

$(ROOT)/build/tb_hall_fe.vvp: $(ROOT)/sim/tb_hall_fe.sv $(SEQUENCER_RTL) $(MODEL_RTL) $(MODEL_INCLUDES) $(ROOT)/sim/loop_time.svh
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -I $(ROOT)/sim -I $(ROOT)/model -o $@ $(filter %.sv,$^)

.PHONY: sequencer logic-bench logic-reset logic-model logic logic-build

sequencer: $(ROOT)/build/sequencer.vvp

logic-bench: $(ROOT)/build/tb_sequencer.vvp
	@$(VVP) -n $<

logic-reset: $(ROOT)/build/tb_sequencer_reset.vvp
	@$(VVP) -n $<

logic-build: $(ROOT)/build/tb_sequencer_reset.vvp $(ROOT)/build/tb_hall_fe.vvp

logic-model: $(ROOT)/build/tb_hall_fe.vvp $(MODEL_PARAMS)
	@$(VVP) -n $< +model_params=$(MODEL_PARAMS)

# reset test and the bench around the model, for the logic bench of signoff
logic: logic-reset logic-model
