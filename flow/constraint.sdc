current_design babrx_logic
source $::env(BABRX_FLOW_DIR)/word_budget.tcl

# CLOCKS
create_clock -name clk_word -period $word_period [get_ports clk_word]
create_generated_clock -name clk_core -source [get_ports clk_word] -divide_by 4 [get_ports clk_core]
set_clock_latency -source -min $word_lag_min [get_clocks clk_core]
set_clock_latency -source -max $word_lag_max [get_clocks clk_core]
set_clock_uncertainty 5 [all_clocks]

# DEMUX WORDS
set_input_delay -clock clk_word -max [expr {$word_period - $word_setup_budget}] [get_ports data*]
set_input_delay -clock clk_word -min $word_hold_budget [get_ports data*]

# REGISTER BUS AND LANE CONTROLS
# The bus master and the lanes' DAC and trim decoders sit on clk_core, a fifth of its period away.
set bus_inputs [get_ports {reg_address* reg_write reg_write_data*}]
set_input_delay -clock clk_core 400 $bus_inputs
set_output_delay -clock clk_core 400 [all_outputs]
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# RESET
# rst_n is asserted asynchronously and released through the two-stage synchroniser on clk_core,
# so only the synchroniser's own flip-flops see it.
set_false_path -from [get_ports rst_n]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
