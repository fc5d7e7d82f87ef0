# sinc3 decimator at the fast-mode modulator clock

current_design sinc3

set clk_period 195.3125
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port environment
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budgets count from the mean clock arrival at the registers, which exists once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# bs changes only in the first 15 ns after p1 rises, and p1 trails clk by the non-overlap gap
# (2.4 ns at least). The late edge of 40 ns leaves room for the level shifter.
set_input_delay {*}$outside -max 40.0 [get_ports bs]
set_input_delay {*}$outside -min 1.0 [get_ports bs]

# reset release from the core's synchroniser
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

# words to the core logic
set_output_delay {*}$outside -max [expr {0.3 * $clk_period}] [get_ports {data[*] valid}]
set_output_delay {*}$outside -min 0.0 [get_ports {data[*] valid}]
