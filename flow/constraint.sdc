# Ormeld logic constraints

current_design ormeld_logic

# Load the mean-arrival helper, so port budgets count from the registers' clock after the tree is built
source /opt/signoff/sdc.tcl

# Clocks
# The platform takes synthesis' clock period from the first clk_period line, so it stays a plain number
set clk_period 10.0
set cnt_period 16.67
create_clock -name clk_logic -period $clk_period [get_ports clk]
create_clock -name cnt_clk -period $cnt_period [get_ports cnt_clk]

# The fb counter counts in its own domain and is read only once the gate has closed and cnt_clk has stopped,
# and its clear, a clk_logic register, is released while the gate is closed, so no path between the two is timed.
set_clock_groups -asynchronous -group [get_clocks clk_logic] -group [get_clocks cnt_clk]

# Derate every cell and net by 5 % both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set async_inputs [get_ports {flag_up flag_dn cnt_q0 cnt_q1}]
set analog_outputs [get_ports {band[*] code[*] swallow[*] force cal_up cal_dn pfd_en gate clear lock}]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

set clk_side [at_mean_arrival clk_logic]

# Bus master: it launches on clk_logic and samples reg_rdata at the next edge, so the read mux
# from reg_addr to reg_rdata gets the 40 % left between the two budgets
set_input_delay {*}$clk_side -max [expr {0.3 * $clk_period}] $bus_inputs
set_input_delay {*}$clk_side -min 0.0 $bus_inputs
set_output_delay {*}$clk_side -max [expr {0.3 * $clk_period}] [get_ports {reg_rdata[*]}]
set_output_delay {*}$clk_side -min 0.0 [get_ports {reg_rdata[*]}]

# The reset has no synchroniser inside, so its tree is held to half a cycle for recovery and removal
set_input_delay {*}$clk_side -max [expr {0.5 * $clk_period}] [get_ports rst_n]
set_input_delay {*}$clk_side -min 0.0 [get_ports rst_n]

# The flags and the Johnson state change at any time and go through two-flop synchronisers, so
# the budget only keeps each port's wire to its first flop within half a cycle
set_input_delay {*}$clk_side -max [expr {0.5 * $clk_period}] $async_inputs
set_input_delay {*}$clk_side -min 0.0 $async_inputs

# The analog switches settle over microseconds, so half a cycle outside is plenty and
# the budget only keeps each output's path from its register short
set_output_delay {*}$clk_side -max [expr {0.5 * $clk_period}] $analog_outputs
set_output_delay {*}$clk_side -min 0.0 $analog_outputs
