set clk_period 500.0

# tester reference, 2 MHz
create_clock -name ref_clk -period $clk_period [get_ports ref_clk]

# oscillator output, up to 2.7 MHz at the corners
create_clock -name clk -period 350.0 [get_ports clk]

# the two clocks are unrelated, and every crossing goes through a synchroniser or a held bus
set_clock_groups -asynchronous -group ref_clk -group clk

set_input_delay 100.0 -clock ref_clk [get_ports {rst_n start}]
set_output_delay 100.0 -clock ref_clk [get_ports {trim[*] done}]
set_load 0.01 [all_outputs]
