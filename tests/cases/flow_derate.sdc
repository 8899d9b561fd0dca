# ==============================================================================
# flow_derate.sdc                      Constraints as written back by the flow
# ==============================================================================
current_design rovsig_sinc3
create_clock -name clk -period 390.6250 [get_ports {clk}]
set_clock_uncertainty 0.1000 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 78.1250 -clock [get_clocks {clk}] -add_delay [get_ports {bs}]
set_output_delay 78.1250 -clock [get_clocks {clk}] -add_delay [get_ports {valid}]
set_load -pin_load 0.0100 [get_ports {valid}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
