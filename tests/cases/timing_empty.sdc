create_clock -name core_clock -period 10 [get_ports clk]
