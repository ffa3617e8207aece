current_design lane_unit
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

# WORD TO clk_core
# The gearbox loads word_hold only at the clk_word edge before each clk_core edge, so the next
# word after the one that a clk_core edge takes comes three clk_word edges after that edge, not
# at it. The setup check is the default one, from that last clk_word edge to the clk_core edge.
set word_hold [get_cells -hierarchical *gearbox.word_hold*]
set demux_words [get_cells -hierarchical *gearbox.demux_words*]
if {[llength $word_hold] != 32 || [llength $demux_words] != 32} {
    error "found [llength $word_hold] word_hold and [llength $demux_words] demux_words flip-flops, expected 32 each"
}
set_multicycle_path -hold -start 3 -from $word_hold -to $demux_words

# REGISTER BUS, READ CHAIN AND LANE CONTROLS
# The bus comes from the bus master on clk_core, the read chain from the lane before, and the
# lane number from tie cells; the lane's controls and its chain word leave on clk_core.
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
