current_design wistim_sequencer

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# RESET FALL
# reset_fresh is clocked by the fall of rst_n, which comes at any time against clk. Its rise only asserts
# the clear of dis and reset_done, and its fall comes through its clear from reset_held, a clk path
# that stays timed, so nothing between the two clocks is timed.
set reset_fall_pin [get_pins -quiet {reset_fresh*/CLK*}]
if {[llength $reset_fall_pin] != 1} {
  error "constraint.sdc: expected one clock pin on reset_fresh, found [llength $reset_fall_pin]"
}
create_clock -name rst_fall -period 1000 $reset_fall_pin
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks rst_fall]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ENVIRONMENT
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 200 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 200 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
