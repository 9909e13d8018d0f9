# cal_sar at 64 MHz
source /opt/signoff/sdc.tcl

set period 15.625
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ports and derates
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.005 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The search runs on the falling edge. comp comes from the replica comparator, strobed on the
# rising edge and through its latch within 3.5 ns at ss, and the outputs go to the replica's
# flops and the bank drivers, which take them on the next rising edge. Each side gets half a
# period, so we give comp 4 ns and the outputs 1.5 ns, and 5 fF of load for a kit buffer nearby.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 [get_ports comp]
set_input_delay {*}$outside -min 0.3 [get_ports comp]
set_output_delay {*}$outside -max 1.5 [all_outputs]
set_output_delay {*}$outside -min -0.2 [all_outputs]

# RST_N is asynchronous and only the release pair times its rise, so a bound on its spread
# to the reset pins stands in for recovery and removal.
set_input_delay {*}$outside 0 [get_ports rst_n]
set_max_delay 5.0 -from [get_ports rst_n] -ignore_clock_latency
set_false_path -hold -from [get_ports rst_n]
