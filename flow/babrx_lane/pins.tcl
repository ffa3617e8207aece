# LANE PINS
# The demux word, the clocks, the reset and the lane controls use the bottom edge, which faces
# the lane's analog slice. Settings, the read word and the lane's state use the top edge, which
# faces regs.
set edge_pins [list]
set core_pins [list]
set pattern {^(data|threshold|trim)\[[0-9]+\]$|^(clk_word|clk_core|rst_n|cal|force_even|value_even|force_odd|value_odd)$}
foreach bterm [[ord::get_db_block] getBTerms] {
    set name [$bterm getName]
    if {[regexp $pattern $name]} {
        lappend edge_pins $name
    } else {
        lappend core_pins $name
    }
}
if {[llength $edge_pins] != 68} {
    error "found [llength $edge_pins] of the 68 edge pins of the lane"
}
set_io_pin_constraint -region bottom:* -pin_names $edge_pins
set_io_pin_constraint -region top:* -pin_names $core_pins
