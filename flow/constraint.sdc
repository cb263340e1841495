current_design tdc_histogram

# CLOCK
create_clock -name ref -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks ref]
set_clock_uncertainty -hold 0.05 [get_clocks ref]
set_clock_transition 0.15 [get_clocks ref]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CHANNEL CODE
# q, valid and ready settle within 3 ns of the rising edge and hold until the next stop. They are
# captured on the falling edge, so each is a half-cycle path into the capture registers, and the
# capture registers start half-cycle paths into the rising-edge logic. Both are timed as they
# stand, with no exception.
set code_inputs [get_ports {q[*] valid ready}]
set_input_delay -clock ref -max 3.0 $code_inputs
set_input_delay -clock ref -min 0.2 $code_inputs

# READOUT
set readout_inputs [get_ports {clear address[*] reset_n}]
set_input_delay -clock ref -max 2.0 $readout_inputs
set_input_delay -clock ref -min 0.2 $readout_inputs
set_output_delay -clock ref -max 2.0 [all_outputs]
set_output_delay -clock ref -min 0.0 [all_outputs]

# PORT ELECTRICAL
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
