# TOP PINS
# Each lane's demux word and controls use the stretch of die edge beside that lane, where its
# analog slice sits. Clocks, reset, the register bus and the clock path codes use the left edge.
# Every pin is placed here, so that the flow's placement without pins is skipped.
set block [ord::get_db_block]
set die [$block getDieArea]
set die_width [ord::dbu_to_microns [$die dx]]
set pitch [expr {$die_width / 8.0}]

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

set placed [dict create]
for {set lane 0} {$lane < 16} {incr lane} {
    set names [lane_pins $lane]
    foreach name $names {
        if {[$block findBTerm $name] eq "NULL"} {
            error "the top has no pin $name"
        }
        dict set placed $name 1
    }
    set column [expr {$lane % 8}]
    set low [expr {$column * $pitch + 2.0}]
    set high [expr {($column + 1) * $pitch - 2.0}]
    set edge [expr {$lane < 8 ? "bottom" : "top"}]
    set_io_pin_constraint -region $edge:$low-$high -pin_names $names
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
