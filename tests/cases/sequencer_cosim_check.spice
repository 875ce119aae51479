sequencer_cosim_check
.param vdd=1.8
.include $ROOT/spice/sequencer_cosim.spice

* supply and inputs
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 3.1n 0.2n 0.2n 7.6125n 15.625n)
rclock clock_source clk 50
* en rises in the middle of the reset's first spinning period, so the channel
* leaves reset at the start of the next one, and range moves once it runs.
venable en 0 pwl(0 0 300n 0 300.2n {vdd})
vrange range 0 pwl(0 0 930n 0 930.2n {vdd})

xsequencer clk en range bias0 bias1 bias2 bias3 sense0 sense1 sense2 sense3
+ fb400_0 fb400_1 fb100_0 fb100_1 shorted chop range_s vdd 0 sequencer_digital

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05n 1.7u
wrdata sequencer_cosim_check.txt v(clk) v(en) v(range) v(bias0) v(bias1) v(bias2) v(bias3)
+ v(sense0) v(sense1) v(sense2) v(sense3) v(fb400_0) v(fb400_1) v(fb100_0) v(fb100_1)
+ v(shorted) v(chop) v(range_s)
.endc

.end
