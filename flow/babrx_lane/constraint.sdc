current_design babrx_lane
source $::env(BABRX_FLOW_DIR)/word_budget.tcl

# CLOCKS
create_clock -name clk_word -period $word_period [get_ports clk_word]
create_generated_clock -name clk_core -source [get_ports clk_word] -divide_by 4 [get_ports clk_core]
set_clock_latency -source -min $lane_lag_min [get_clocks clk_core]
set_clock_latency -source -max $lane_lag_max [get_clocks clk_core]
set_clock_uncertainty 5 [all_clocks]

# DEMUX WORD
set_input_delay -clock clk_word -max [expr {$word_period - $word_setup_budget}] [get_ports data*]
set_input_delay -clock clk_word -min $word_hold_budget [get_ports data*]

# REGISTER SIDE
# The block's settings come from registers of regs on clk_core, and its results go back to them.
set core_inputs [list]
foreach port [all_inputs] {
    if {[lsearch -exact {clk_word clk_core} [get_name $port]] < 0 && ![string match data* [get_name $port]]} {
        lappend core_inputs $port
    }
}
set_input_delay -clock clk_core 400 $core_inputs
set_output_delay -clock clk_core 400 [all_outputs]
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
