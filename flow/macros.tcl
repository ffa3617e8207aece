# LANE PLACEMENT
# Lanes 0 to 7 along the bottom edge and 8 to 15 along the top, each row left to right so that
# each lane's read chain output meets the next lane's input. The top row is flipped so that each
# lane's data pins face its own edge of the die and its bus and clock pins face the middle strip.
set block [ord::get_db_block]
set die [$block getDieArea]
set die_width [ord::dbu_to_microns [$die dx]]
set die_height [ord::dbu_to_microns [$die dy]]

set lanes [dict create]
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "lane_unit"} continue
    if {![regexp {lanes\\?\[([0-9]+)\\?\]} [$inst getName] -> lane]} {
        error "lane instance [$inst getName] has no lane index"
    }
    dict set lanes $lane $inst
}
if {[dict size $lanes] != 16} {
    error "found [dict size $lanes] lane macros, expected 16"
}

set master [[dict get $lanes 0] getMaster]
set macro_width [ord::dbu_to_microns [$master getWidth]]
set macro_height [ord::dbu_to_microns [$master getHeight]]
set edge $::env(BABRX_LANE_EDGE)
set gap $::env(BABRX_LANE_GAP)

dict for {lane inst} $lanes {
    set column [expr {$lane % 8}]
    set x [expr {$edge + $column * ($macro_width + $gap)}]
    if {$lane < 8} {
        set y $edge
        set orientation R0
    } else {
        set y [expr {$die_height - $edge - $macro_height}]
        set orientation MX
    }
    # snap to the placement grid
    set x [expr {round($x / 0.054) * 0.054}]
    set y [expr {round($y / 0.27) * 0.27}]
    place_macro -macro_name [$inst getName] -location [list $x $y] -orientation $orientation
}
