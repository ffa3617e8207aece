# WORD TIMING BUDGETS (ps)
# The demux words must be stable from word_setup_budget before to word_hold_budget after each
# rising edge of clk_word at the logic's pins, and clk_core rises word_lag_min to word_lag_max
# after the clk_word edge that it divides. Bench decision_loop and bench clock_path hold the
# analog side to these figures, and the constraints of the flow give them to the logic.
set word_period 500
set word_setup_budget 5
set word_hold_budget 260
set word_lag_min 5
set word_lag_max 80

# The lane is hardened on its own, so its constraints widen the lag by what the top's clock
# trees may add between the two clocks at its pins. The gearbox takes clk_core's phase from a
# toggle sampled on clk_word, which works for lags from about minus the toggle's delay to a
# clk_word period less it; the lane's own clk_core tree, later than its clk_word tree, moves
# that window later still. The top's timing report checks the window at every lane.
set lane_lag_min -70
set lane_lag_max 210

# The top's clk_word tree reaches a lane's pins from lane_word_tree_min (fast corner) to
# lane_word_tree_max (slow corner) after the logic's pin, and the demux word moves with the
# logic's pin, not the lane's. The lane is therefore hardened for the word's window moved that much
# earlier at its own pins, so that it delays the word inside itself past its own tree, and the top
# times the whole path.
set lane_word_tree_min 120
set lane_word_tree_max 220
