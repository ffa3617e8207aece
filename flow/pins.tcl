# TOP PINS
# Each lane's demux word, controls and state use the stretch of die edge beside that lane, where
# its analog slice sits. The two clocks enter at the middle of the bottom edge, between lanes 3
# and 4, where the spine's dividers sit, so that their trees reach the lanes from the middle. The
# reset, the register bus and the clock path codes use the left edge.
# Every pin is placed here, so that the flow's placement without pins is skipped.
set block [ord::get_db_block]
set die [$block getDieArea]
set die_width [ord::dbu_to_microns [$die dx]]
set die_height [ord::dbu_to_microns [$die dy]]
set edge $::env(BABRX_LANE_EDGE)
set gap $::env(BABRX_LANE_GAP)
set lane_width $::env(BABRX_LANE_WIDTH)

proc lane_pins {lane} {
    set names [list cal\[$lane\] force_even\[$lane\] value_even\[$lane\] force_odd\[$lane\] value_odd\[$lane\] \
        lane_done\[$lane\] lane_fail\[$lane\]]
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend names data\[[expr {8 * $lane + $bit}]\]
    }
    for {set bit 0} {$bit < 28} {incr bit} {
        lappend names threshold\[[expr {28 * $lane + $bit}]\]
    }
    for {set bit 0} {$bit < 24} {incr bit} {
        lappend names trim\[[expr {24 * $lane + $bit}]\]
    }
    return $names
}

proc require {name} {
    if {[[ord::get_db_block] findBTerm $name] eq "NULL"} {
        error "the top has no pin $name"
    }
}

set placed [dict create]
for {set lane 0} {$lane < 16} {incr lane} {
    set names [lane_pins $lane]
    foreach name $names {
        require $name
        dict set placed $name 1
    }
    set low [expr {$edge + ($lane % 8) * ($lane_width + $gap) + 1.0}]
    set high [expr {$low + $lane_width - 2.0}]
    set side [expr {$lane < 8 ? "bottom" : "top"}]
    set_io_pin_constraint -region $side:$low-$high -pin_names $names
}

# CLOCKS
set m5 [[ord::get_db_tech] findLayer M5]
set width [ord::dbu_to_microns [$m5 getWidth]]
set length [expr {4 * $width}]
set x [expr {$edge + 4 * ($lane_width + $gap) - $gap / 2.0}]
foreach name {clk_word clk_core} offset {-0.432 0.432} {
    require $name
    place_pin -pin_name $name -layer M5 -location [list [expr {$x + $offset}] [expr {$length / 2}]] \
        -pin_size [list $width $length]
    dict set placed $name 1
}

set other [list]
foreach bterm [$block getBTerms] {
    set name [$bterm getName]
    if {![dict exists $placed $name] && [$bterm getSigType] ni {POWER GROUND}} {
        lappend other $name
    }
}
set_io_pin_constraint -region left:* -pin_names $other
# The platform's pin layers, which the floorplan stage does not pass on
place_pins -hor_layers M4 -ver_layers M5
