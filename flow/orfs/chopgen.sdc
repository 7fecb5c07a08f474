# chopgen timing constraints

current_design chopgen

# Chopper clock at 10 kHz with the benches' 20 ns edges
create_clock -name clk -period 100000 [get_ports clk]
set_input_transition 20 [get_ports clk]

# Release rst_n asynchronously
# The five-stage settling chain is built to tolerate any release time, and
# the trim code is static, so neither is timed.
set_false_path -from [get_ports rst_n]
set_false_path -from [get_ports {trim[*]}]

# Load each switch line like one chopper gate and its wire
set_load 0.02 [all_outputs]

# Derate cell and wire delays by 5% at both ends
set_timing_derate -early 0.95
set_timing_derate -late 1.05
