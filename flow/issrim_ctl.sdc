# ---------------------------------------------------------------------------
# issrim_ctl.sdc   timing constraints of the control logic
# ---------------------------------------------------------------------------

current_design issrim_ctl

# clock
create_clock -name clk -period 62.5 [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# receiver side
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_input_delay 12.5 -clock clk [get_ports {LOAD GAIN_IN* OFS_IN* TEST_IN}]

# EN_REQ and the release of RST_N pass their own two-flop synchronisers, so
# only the paths behind the second flop are timed.
set_false_path -from [get_ports {EN_REQ RST_N}]

# analog macro side
set_load 0.02 [all_outputs]
set_output_delay 12.5 -clock clk [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
