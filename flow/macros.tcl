# LANE PLACEMENT
# Lanes 0 to 7 along the bottom edge and 8 to 15 along the top, flipped so that each lane's
# data pins face its own edge of the die.
set block [ord::get_db_block]
set die [$block getDieArea]
set die_width [ord::dbu_to_microns [$die dx]]
set die_height [ord::dbu_to_microns [$die dy]]

set lanes [dict create]
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "babrx_lane"} continue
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
set pitch [expr {$die_width / 8.0}]
set edge 14.0

dict for {lane inst} $lanes {
    set column [expr {$lane % 8}]
    set x [expr {$column * $pitch + ($pitch - $macro_width) / 2.0}]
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
