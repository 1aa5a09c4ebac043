# Sequencer constraints

# Clocks
create_clock -name clk -period 1000 [get_ports clk]
# cmp rises once at each event, at least one half-period (over 3.2 us) apart, so a 2 us event clock bounds every event path.
# Its high level is a pulse that ends as soon as ph has switched, so this waveform does not describe it and its width is not checked here.
create_clock -name cmp -period 2000 [get_ports cmp]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The domains meet at the synchronisers on ph, at hold and reset_sync, which reset the event register, and at
# the quasi-static test_sync, oe_sync, dem_sync, type_held and oe_held, which settle before the event register
# reads them.
set_clock_groups -asynchronous -group clk -group cmp

# Drivers and loads
set inputs [get_ports {rst_n en oe zero_test dem}]
set cmp_outputs [get_ports {ph chop chop1 grp[*] park sel[*] tout frame}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets
# The delays count from the mean clock arrival at the registers once the tree is built.
source $::env(SIGNOFF_SDC_HELPERS)
set host [at_mean_arrival clk]
set sampler [at_mean_arrival cmp]
set_input_delay {*}$host -max 200 $inputs
set_input_delay {*}$host -min 0 $inputs
set_output_delay {*}$host -max 200 [get_ports rst_int]
set_output_delay {*}$host -min 0 [get_ports rst_int]
set_output_delay {*}$sampler -max 200 $cmp_outputs
set_output_delay {*}$sampler -min 0 $cmp_outputs
