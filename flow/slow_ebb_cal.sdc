# slow_ebb_cal constraints
# port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl

create_clock -name ref_clk -period 1000 [get_ports ref_clk]
set_clock_uncertainty -setup 0.25 [get_clocks ref_clk]
set_clock_uncertainty -hold 0.1 [get_clocks ref_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set outside [at_mean_arrival ref_clk]

# The oscillator clock and cal are sampled by synchronisers, and en and ready reset the
# logic asynchronously, so each has a bound of 1% of the period to the registers instead
# of a hold check. cal also pulls done low through a gate. That path is timed as a port
# path of ref_clk, so done falls less than 900 ns after cal rises.
# range_q is quasi-static, because its latch only moves while en or ready holds the logic in reset.
set unrelated [get_ports {osc_clk cal en ready range_q}]
set_input_delay {*}$outside 0 $unrelated
# asynchronous inputs to registers, bounded
set_max_delay -ignore_clock_latency 10 -from $unrelated -to [all_registers]
# asynchronous inputs, no hold
set_false_path -hold -from $unrelated

# The host reads done and trim only after done rises, and bank settles for two oscillator
# periods before a count, so a tenth of the period is plenty.
set_output_delay {*}$outside -max 100 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
