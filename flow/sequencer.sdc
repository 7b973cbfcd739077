# Sequencer constraints

source /opt/signoff/sdc.tcl

# define the clock
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# set drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# group the ports
set host_inputs [get_ports {rst_n sleep_req host_ce host_we host_a[*] host_d[*]}]
set host_outputs [get_ports {host_q[*] ready}]
set macro_inputs [get_ports {mem_q[*]}]
set macro_outputs [get_ports {mem_ce mem_we mem_a[*] mem_d[*] mem_sleep}]

# Port delays count from the mean clock arrival at the registers, which is
# the ideal edge until the tree is built.
set outside [at_mean_arrival clk]

# constrain the host side
# The host launches from its own flops at the rising edge and captures
# host_q and ready at the next one.
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] $host_inputs
set_input_delay {*}$outside -min [expr {0.02 * $clk_period}] $host_inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $host_outputs
set_output_delay {*}$outside -min 0.0 $host_outputs

# constrain the macro side
# The macro's input latches close at the rising edge, with a set-up time of
# at most 1.1 ns and a hold time of 0 ns or less. Q is valid 6 ns after the
# edge of a read and changes no sooner than 0.5 ns after it.
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $macro_outputs
set_output_delay {*}$outside -min 0.0 $macro_outputs
set_input_delay {*}$outside -max [expr {0.6 * $clk_period}] $macro_inputs
set_input_delay {*}$outside -min [expr {0.05 * $clk_period}] $macro_inputs
