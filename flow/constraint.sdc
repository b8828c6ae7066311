# giabo_ctrl: timing of the serial test port

# Production testers run serial test ports at 50 MHz or slower.
set period 20.0
create_clock -name tck -period $period [get_ports TCK]
set_clock_uncertainty -setup 0.10 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Tester timing
set serial_in [get_ports {TDI TLD}]
set_input_delay -max [expr {0.4 * $period}] -clock tck $serial_in
set_input_delay -min [expr {0.1 * $period}] -clock tck $serial_in
set_output_delay -max [expr {0.4 * $period}] -clock tck [get_ports TDO]
set_output_delay -min 0.0 -clock tck [get_ports TDO]

# Asynchronous ports
set asynchronous_in [get_ports {EN TRST_N TRIM_IN*}]
set analog_controls [get_ports {off off_b kick kick_b tsel* tr_b* tc_b*}]
set_input_delay 0.0 -clock tck $asynchronous_in
set_output_delay 0.0 -clock tck $analog_controls

# EN, TRST_N and TRIM_IN change only while TCK is stopped, and the analog blocks
# settle in microseconds. We bound these paths by half a period and drop their
# hold checks.
set_max_delay [expr {0.5 * $period}] -from $asynchronous_in
set_max_delay [expr {0.5 * $period}] -to $analog_controls
set_false_path -hold -from $asynchronous_in
set_false_path -hold -to $analog_controls

# The tester reads TDO only while TRST_N is high and steady.
set_false_path -from [get_ports TRST_N] -to [get_ports TDO]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
