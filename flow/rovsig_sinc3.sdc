# ==============================================================================
# rovsig_sinc3.sdc                 Decimator constraints at the modulator clock
# ==============================================================================
current_design rovsig_sinc3

set clk_period  390.625
set io_fraction 0.2
set io_delay    [expr {$clk_period * $io_fraction}]

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay  $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
