# Sequencer timing

current_design sar_sequencer

# Clock
set clock_period 7.692
create_clock -name clk_seq -period $clock_period [get_ports clk_seq]

# Derate every cell and net by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.005 [all_outputs]

# Host and analog inputs
set_input_delay -max [expr 0.2 * $clock_period] -clock clk_seq [get_ports {cal_skip trim_in[*]}]
set_input_delay -min 0 -clock clk_seq [get_ports {cal_skip trim_in[*]}]

# The comparator may take up to 3.0 ns of the high phase to decide, and the falling edge registers it.
set_input_delay -max 3.0 -clock clk_seq [get_ports cmp]
set_input_delay -min 0 -clock clk_seq [get_ports cmp]

# Enable only clears the synchroniser, so bound its release and leave out its hold check.
set_max_delay $clock_period -ignore_clock_latency -from [get_ports enable]
set_false_path -hold -from [get_ports enable]

# Outputs
set_output_delay -max [expr 0.2 * $clock_period] -clock clk_seq [all_outputs]
set_output_delay -min 0 -clock clk_seq [all_outputs]
