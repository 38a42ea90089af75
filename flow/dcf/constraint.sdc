current_design dcf

set period 3906.25

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ENVIRONMENT
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# QUANTIZER CODES
# The comparators evaluate in the 5 to 10 ns lead of the early clock phase, and set-reset latches hold each code
# for a period, so 50 ns bounds the change with margin. Stage 1 is strobed at the rising edge and stage 2 at the
# falling edge, so each code arrives half a period before the edge that captures it.
set decision_min 0.0
set decision_max 50.0
set_input_delay -clock clk -min $decision_min [get_ports {y1p y1m}]
set_input_delay -clock clk -max $decision_max [get_ports {y1p y1m}]
set_input_delay -clock clk -clock_fall -min $decision_min [get_ports {y2p y2m}]
set_input_delay -clock clk -clock_fall -max $decision_max [get_ports {y2p y2m}]

# RESET AND OUTPUTS
# Both belong to logic clocked by the rising edge outside the block.
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports rst_n]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
