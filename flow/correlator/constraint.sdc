# Correlator timing

current_design correlator

# Sample clock of 32.768 kHz, in ns
set clk_period 30517.578
create_clock -name clk -period $clk_period [get_ports clk]

# Derate every cell and net by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# det, wake_clr and rst_n are retimed by 2-flop synchronizers and code is static, so half a period bounds them
set inputs [get_ports {rst_n det wake_clr code[*]}]
set_input_delay -clock clk -max [expr {$clk_period / 2}] $inputs
set_input_delay -clock clk -min 0 $inputs

# Give the PMIC half a period to sample wake
set_output_delay -clock clk -max [expr {$clk_period / 2}] [get_ports wake]
set_output_delay -clock clk -min 0 [get_ports wake]
