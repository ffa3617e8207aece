# LANE PINS
# The demux word and the lane controls use the bottom edge, which faces the lane's analog slice.
# The clocks, the reset, the register bus, the lane number and the lane's state use the top edge,
# which faces the middle of the top, where the clock trees, the bus and regs run. The read chain
# enters on the left edge and leaves on the right at the same heights, so that lanes side by side
# join with straight wires.
set block [ord::get_db_block]
set die [$block getDieArea]
set die_width [ord::dbu_to_microns [$die dx]]
set die_height [ord::dbu_to_microns [$die dy]]

# READ CHAIN
# Bit i sits at the same height on both edges, on every fourth M4 track from the middle of the
# edge down.
set m4 [[ord::get_db_tech] findLayer M4]
set tracks [[$block findTrackGrid $m4] getGridY]
set middle [expr {[llength $tracks] / 2}]
if {$middle < 4 * 32} {
    error "the lane is too small for its read chain: [llength $tracks] M4 tracks"
}
set width [ord::dbu_to_microns [$m4 getWidth]]
set length [expr {4 * $width}]
for {set bit 0} {$bit < 32} {incr bit} {
    set y [ord::dbu_to_microns [lindex $tracks [expr {$middle + 64 - 4 * $bit}]]]
    place_pin -pin_name read_in\[$bit\] -layer M4 -location [list [expr {$length / 2}] $y] \
        -pin_size [list $length $width]
    place_pin -pin_name read_out\[$bit\] -layer M4 -location [list [expr {$die_width - $length / 2}] $y] \
        -pin_size [list $length $width]
}

set edge_pins [list]
set core_pins [list]
set pattern {^(data|threshold|trim)\[[0-9]+\]$|^(cal|force_even|value_even|force_odd|value_odd)$}
foreach bterm [$block getBTerms] {
    set name [$bterm getName]
    if {[string match read_* $name] || [$bterm getSigType] in {POWER GROUND}} continue
    if {[regexp $pattern $name]} {
        lappend edge_pins $name
    } else {
        lappend core_pins $name
    }
}
if {[llength $edge_pins] != 65} {
    error "found [llength $edge_pins] of the 65 edge pins of the lane"
}
set_io_pin_constraint -region bottom:* -pin_names $edge_pins
set_io_pin_constraint -region top:* -pin_names $core_pins
# The platform's pin layers, which the floorplan stage does not pass on
place_pins -hor_layers M4 -ver_layers M5
