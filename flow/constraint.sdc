set period 5.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# on-chip logic drives the pins; each output drives a gate driver inverter of about 5 fF
set async_inputs [get_ports {tx rx att sleep rst_n}]
set outputs [get_ports {tx_on rx_on att_on sh_on pa_en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $async_inputs
set_load 0.005 $outputs

# asynchronous pins: tx, rx, att and sleep into two-flop synchronisers, rst_n an asynchronous reset.
# no arrival against clk is true, so each pin is bounded to 2 ns from its edge instead,
# which keeps the skew between the pins well inside a cycle
set_input_delay 0 -clock clk $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
# hold and removal at a first synchroniser stage or an unsynchronised reset hold for no delay
set_false_path -hold -from $async_inputs

# no clock captures the outputs, so each is held to half a cycle from its clock edge instead.
# that keeps at least 7.5 ns in the two-cycle gap, 2.5 ns in the one-cycle overlap of the
# receive paths and 2.5 ns of pa_en lead before tx_on falls
set_output_delay -max [expr {$period / 2}] -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs
