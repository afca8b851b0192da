current_design babad_ctrl

set clk_period 20.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside $io_delay [all_inputs -no_clocks]
set_output_delay {*}$outside $io_delay [all_outputs]

# en is asynchronous and enters the two-flop synchroniser, whose first stage alone is left untimed
set_false_path -from [get_ports en] -to [get_cells en_meta*]

# rst_n may be released at any phase of clk. On the first edge after release every register but
# the first synchroniser stage and reset_done loads its reset value again, and sel1 and sel4, which
# reset_done releases, load zero until pd has fallen, so recovery and removal from rst_n are not timed.
set_false_path -from [get_ports rst_n]
