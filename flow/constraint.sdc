# isspeak_logic constraints, in ps

current_design isspeak_logic

# 1 GHz word clock
create_clock -name word_clock -period 1000 [get_ports clk]

# Budget a fifth of the cycle on each side for the deserializer, the register bus and the analog pins
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay 200 -clock word_clock $inputs
set_output_delay 200 -clock word_clock [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
