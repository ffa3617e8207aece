current_design lane_unit
source $::env(BABRX_FLOW_DIR)/word_budget.tcl

# CLOCKS
create_clock -name clk_word -period $word_period [get_ports clk_word]
create_generated_clock -name clk_core -source [get_ports clk_word] -divide_by 4 [get_ports clk_core]
set_clock_latency -source -min $lane_lag_min [get_clocks clk_core]
set_clock_latency -source -max $lane_lag_max [get_clocks clk_core]
set_clock_uncertainty 5 [all_clocks]

# DEMUX WORD
set_input_delay -clock clk_word -max [expr {$word_period - $word_setup_budget - $lane_word_tree_min}] [get_ports data*]
set_input_delay -clock clk_word -min [expr {$word_hold_budget - $lane_word_tree_max}] [get_ports data*]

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
# A read crosses up to four lanes within one clk_core cycle: the bus reaches the lanes from its
# pins, the addressed lane answers, and each later lane of the chain passes the word on to regs.
# The lane is therefore given read_answer_budget from the bus to its chain output and
# read_hop_budget from its chain input to its chain output, and the top times the whole chain.
# The lane number comes from tie cells, and the lane's controls leave on clk_core.
# The bus, the chain and the controls are timed against lane_bus, a clock without pins that
# stands for clk_core at the lane's own pins, the clock that the top's timing refers them to. The
# lag's spread, which only sets clk_core against clk_word, then stays out of the paths from pin to
# pin, and adds only to those that start or end at a register.
set read_answer_budget 560
set read_hop_budget 240
set read_out_delay 500
set core_period [expr {4 * $word_period}]
create_clock -name lane_bus -period $core_period
set_clock_uncertainty 5 [get_clocks lane_bus]
set bus_inputs [list]
foreach port [all_inputs] {
    set name [get_name $port]
    if {[lsearch -exact {clk_word clk_core} $name] < 0 && ![string match data* $name] && ![string match read_in* $name]} {
        lappend bus_inputs $port
    }
}
set_input_delay -clock lane_bus [expr {$core_period - $read_out_delay - $read_answer_budget}] $bus_inputs
set_input_delay -clock lane_bus [expr {$core_period - $read_out_delay - $read_hop_budget}] [get_ports read_in*]
set_output_delay -clock lane_bus 400 [all_outputs]
set_output_delay -clock lane_bus $read_out_delay [get_ports read_out*]
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
