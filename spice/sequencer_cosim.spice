.subckt sequencer_digital clk en range bias0 bias1 bias2 bias3 sense0 sense1 sense2 sense3
+ fb400_0 fb400_1 fb100_0 fb100_1 shorted chop range_s vdd vss

* inputs
ainputs [%vd(range vss) %vd(en vss) %vd(clk vss)] [range_d en_d clk_d] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic
* The shim maps the first node of each list to the most significant bit.
alogic [range_d en_d clk_d]
+ [range_s_d chop_d shorted_d fb100_1_d fb100_0_d fb400_1_d fb400_0_d
+ sense3_d sense2_d sense1_d sense0_d bias3_d bias2_d bias1_d bias0_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=100p

* outputs
* {vdd} is the deck's global .param, so the high level is set by the corner
* and does not follow the vdd node.
aoutputs [range_s_d chop_d shorted_d fb100_1_d fb100_0_d fb400_1_d fb400_0_d
+ sense3_d sense2_d sense1_d sense0_d bias3_d bias2_d bias1_d bias0_d]
+ [%vd(range_s vss) %vd(chop vss) %vd(shorted vss) %vd(fb100_1 vss) %vd(fb100_0 vss)
+ %vd(fb400_1 vss) %vd(fb400_0 vss) %vd(sense3 vss) %vd(sense2 vss) %vd(sense1 vss)
+ %vd(sense0 vss) %vd(bias3 vss) %vd(bias2 vss) %vd(bias1 vss) %vd(bias0 vss)] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n

.ends sequencer_digital
