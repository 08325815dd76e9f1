create_clock -name core_clock -period 10 [get_ports clk]
set_input_delay 2 -clock core_clock [get_ports a]
set_input_transition 0.0966 [get_ports a]
set_load 0.01 [get_ports x]
