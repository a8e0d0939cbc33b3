create_clock -name clk -period 20 [get_ports clk]
set_input_transition 0.2 [get_ports {clk en}]

# core switch gates with their wire, as the wake bench loads hold
set_load 0.06 [get_ports {hold ready}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en is asynchronous to clk. It clears every flop and opens the clock gate, and its rise
# reaches the count only through the two-flop synchroniser: at release every other flop
# has D equal to its cleared Q, so neither the recovery nor the gating check applies.
set_false_path -from [get_ports en]

# hold and ready are levels to the analog core, which samples neither, so they carry no
# output delay
