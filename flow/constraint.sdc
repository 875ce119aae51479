current_design sequencer

set period 15.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# outputs drive the switch drivers of the analog cells and their wires
set outputs [all_outputs]
set_load 0.05 $outputs
# the benches drive those inputs with 0.2 ns edges
set_max_transition 0.3 $outputs

# en is taken as launched by a register on the rising edge of clk, so its release is timed by recovery
# and removal. The bias flops see that release at the next falling edge, so only a fifth of the period is given outside.
set_input_delay -clock clk -max [expr 0.2 * $period] [get_ports en]
set_input_delay -clock clk -min 0.5 [get_ports en]

# range is asynchronous and reaches only the first synchroniser stage, which is bounded rather than timed
set_input_delay -clock clk 0 [get_ports range]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports range]
set_false_path -hold -from [get_ports range]

# outputs settle within a quarter clock of their edge, so sense and shorted have switched before bias rotates
set rising_outputs [get_ports {sense[*] fb400[*] fb100[*] shorted chop_out range_s}]
set_output_delay -clock clk -max [expr 0.75 * $period] $rising_outputs
set_output_delay -clock clk -min 0 $rising_outputs
# bias is launched on the falling edge, so its quarter counts from that edge
set_output_delay -clock clk -clock_fall -max [expr 0.75 * $period] [get_ports {bias[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {bias[*]}]
