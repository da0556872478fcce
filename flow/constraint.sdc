# Sequencer constraints

current_design cds_sequencer

# Clock
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]

# Give the uncertainty for setup only, so that hold repair adds no margin
# for jitter that both edges of a hold check share
set_clock_uncertainty -setup 0.25 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# Each phase drives a level shifter's input inverter and pull-down, about 14 fF, plus its wire
set_load 0.02 [all_outputs]

# Port delays
# The row controller launches start, the mode, the lengths and the release of
# rst_n on clk, so rst_n keeps its recovery and removal checks. The phases
# must reach the level shifters within 10 ns of the edge, so the 3.3 V switch
# edges keep to the clock.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 15.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 40.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
