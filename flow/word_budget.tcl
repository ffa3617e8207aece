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

# The lane is hardened on its own, so its lag window is the budget widened by what the top's
# two clock trees add between clk_word and clk_core at its pins, with a margin for the next
# placement of those trees. The spread is the least and largest of the clk_core tree less the
# clk_word tree at the 16 lanes' pins, both corners, as flow/report.tcl printed it for the routed
# top of the CI run that doc/logic.md names (Physical design). The gearbox itself works for lags
# from about minus its toggle's delay to a clk_word period less it.
set top_tree_spread_min -21
set top_tree_spread_max 77
set lane_lag_margin 30
set lane_lag_min [expr {$word_lag_min + $top_tree_spread_min - $lane_lag_margin}]
set lane_lag_max [expr {$word_lag_max + $top_tree_spread_max + $lane_lag_margin}]

# The top's clk_word tree reaches a lane's pins from lane_word_tree_min (fast corner) to
# lane_word_tree_max (slow corner) after the logic's pin, and the demux word moves with the
# logic's pin, not the lane's. The lane is therefore hardened for the word's window moved that much
# earlier at its own pins, so that it delays the word inside itself past its own tree, and the top
# times the whole path.
set lane_word_tree_min 120
set lane_word_tree_max 220
