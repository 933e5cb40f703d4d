# wake_sequencer constraints (ns, pF), read by the flow and by flow/sta.tcl
current_design wake_sequencer

# clk_ref: the 50 MHz reference, gated inside by the kit's lgcp latch
set clk_period 20.0
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
set_clock_uncertainty -setup 0.2 [get_clocks clk_ref]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ref]

# 5 % on-chip variation, early and late, on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# run and run_b reach every park switch of the core: 30 fF of wire (spice/wimclockring.spice) and about 25 fF of gates
set_load 0.06 [get_ports {run run_b}]
set_load 0.01 [get_ports {ready kick_b}]

# ready and kick_b leave in the clk_ref domain, with a fifth of the period taken outside
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk_ref [get_ports {ready kick_b}]
set_output_delay -min 0.0 -clock clk_ref [get_ports {ready kick_b}]

# enable and reset_n are asynchronous (no clk_ref relation): they clear the flops and open the lgcp gate at once, so they keep a 1 ns bound (the lead the first gated edge needs) and no hold check
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {enable reset_n}]
set_false_path -hold -from [get_ports {enable reset_n}]
# run and run_b follow enable and reset_n through gates alone (the analog parks and starts at the enable edge), under the same bound
set_max_delay 1.0 -from [get_ports {enable reset_n}] -to [get_ports {run run_b}]
