# TIMING OF ONE ROUTED PART AT ONE CORNER
# One corner a session, because a generated clock's latency mixes the corners of one session.

foreach lib $::env(BABRX_REPORT_LIBS) {
    read_liberty $lib
}
read_db $::env(BABRX_REPORT_DB)
read_sdc $::env(BABRX_REPORT_SDC)
read_spef $::env(BABRX_REPORT_SPEF)
set_propagated_clock [all_clocks]

set part $::env(BABRX_REPORT_PART)
set corner $::env(BABRX_REPORT_CORNER)

# Each search frees the paths of the one before, so every figure of a path is read at once.
proc worst {min_max} {
    set ends [find_timing_paths -path_delay $min_max -sort_by_slack -group_path_count 1]
    if {[llength $ends] == 0} {
        error "no $min_max path is timed"
    }
    return [[lindex $ends 0] slack]
}

# Start point, end point and delay from the launching register's output to the end point of the
# worst register-to-register paths, skipping those shorter than 20 ps.
proc register_path {min_max} {
    set ends [find_timing_paths -path_delay $min_max -sort_by_slack -group_path_count 50 \
        -from [all_registers -clock_pins] -to [all_registers -data_pins]]
    foreach path_end $ends {
        set path [$path_end path]
        set start [$path start_path]
        set delay [expr {[$path arrival] - [$start arrival]}]
        if {$delay >= 20e-12} {
            return [list [$start pin] [$path_end pin] $delay]
        }
    }
    error "no $min_max register-to-register path of 20 ps or more is timed"
}

proc path_delay {min_max from to} {
    set ends [find_timing_paths -path_delay $min_max -from $from -to $to]
    if {[llength $ends] == 0} {
        error "the path from [get_full_name $from] to [get_full_name $to] is no longer timed"
    }
    set path [[lindex $ends 0] path]
    return [expr {[$path arrival] - [[$path start_path] arrival]}]
}

# SLACK
set setup [worst max]
set hold [worst min]
puts [format "FLOW %s %s setup_slack_ns %.4f" $part $corner [expr {$setup * 1e9}]]
puts [format "FLOW %s %s hold_slack_ns %.4f" $part $corner [expr {$hold * 1e9}]]
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4

# LANE CLOCKS
# The lane was timed with the lag widened to lane_lag_min and lane_lag_max, which must cover the
# budget plus what the top's trees add between clk_word and clk_core at each lane's pins.
proc rise_arrivals {pin clock} {
    sta::redirect_string_begin
    report_arrival $pin
    set text [sta::redirect_string_end]
    if {![regexp "\\($clock \\^\\) r (\[-0-9.e\]+):(\[-0-9.e\]+)" $text -> early late]} {
        error "no rising arrival of $clock at [get_full_name $pin]"
    }
    return [list $early $late]
}

if {$part eq "top"} {
    source $::env(BABRX_FLOW_DIR)/word_budget.tcl
    set margin ""
    set spreads [list]
    set lanes 0
    foreach inst [get_cells -hierarchical *] {
        if {[get_property $inst ref_name] ne "lane_unit"} continue
        lassign [rise_arrivals [get_pins -of_objects $inst -filter "name == clk_word"] clk_word] word_early word_late
        lassign [rise_arrivals [get_pins -of_objects $inst -filter "name == clk_core"] clk_core] core_early core_late
        set early_margin [expr {$core_early - $word_late - $lane_lag_min}]
        set late_margin [expr {$lane_lag_max - ($core_late - $word_early)}]
        foreach value [list $early_margin $late_margin] {
            if {$margin eq "" || $value < $margin} { set margin $value }
        }
        lappend spreads [expr {$core_early - $word_late - $word_lag_min}] [expr {$core_late - $word_early - $word_lag_max}]
        incr lanes
    }
    if {$lanes != 16} {
        error "found $lanes lane macros, expected 16"
    }
    set spreads [lsort -real $spreads]
    puts [format "lane clocks: clk_core tree less clk_word tree at the lanes' pins from %.1f to %.1f ps" \
        [lindex $spreads 0] [lindex $spreads end]]
    puts [format "FLOW %s %s lane_clock_margin_ns %.4f" $part $corner [expr {$margin / 1000.0}]]
}
# DERATE
# Register-to-register paths are timed again with the derate taken off, and the derate is what
# their delays lost or gained. Paths from ports are left out, because an external delay carries
# no derate.
lassign [register_path max] late_from late_to late
lassign [register_path min] early_from early_to early
set_timing_derate -late 1.0
set_timing_derate -early 1.0
set late_plain [path_delay max $late_from $late_to]
set early_plain [path_delay min $early_from $early_to]
puts "derate paths: [get_full_name $late_from] to [get_full_name $late_to] (late), [get_full_name $early_from] to [get_full_name $early_to] (early)"
set late_pct [expr {100.0 * ($late / $late_plain - 1.0)}]
set early_pct [expr {100.0 * (1.0 - $early / $early_plain)}]
puts [format "FLOW %s %s derate_late_pct %.3f" $part $corner $late_pct]
puts [format "FLOW %s %s derate_early_pct %.3f" $part $corner $early_pct]
puts "FLOW $part $corner done"
