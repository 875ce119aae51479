MODEL_RECORDS := transfer range recovery steps

$(ROOT)/build/model_records.vvp: $(ROOT)/sim/model_records.sv $(SEQUENCER_RTL) $(MODEL_RTL) $(MODEL_INCLUDES) $(ROOT)/sim/loop_time.svh
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -I $(ROOT)/sim -I $(ROOT)/model -o $@ $(filter %.sv,$^)

.PHONY: model-records $(MODEL_RECORDS:%=model-%)

# long records on the real-number model, each written to runs/model_NAME.txt, a failure included
$(MODEL_RECORDS:%=model-%): model-%: $(ROOT)/build/model_records.vvp
	$(PYTHON) tools/model_records.py $* --vvp $< --params $(MODEL_PARAMS)

model-records: $(MODEL_RECORDS:%=model-%)
