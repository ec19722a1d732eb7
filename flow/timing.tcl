# Routed dahtex_ctrl at one corner: setup, hold and constraint checks into $REPORTS/$CORNER.*.rpt
set corner $::env(CORNER)
set reports $::env(REPORTS)

foreach library $::env(LIBRARIES) {
    read_liberty $library
}
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# slack
foreach {side name} {max setup min hold} {
    sta::redirect_file_begin $reports/$corner.$name.rpt
    report_units
    report_checks -path_delay $side -digits 2
    sta::redirect_file_end
}

# constraints
# Every path between two clocks must end on a crossing bound, so that a crossing the SDC
# misses is not timed as if the clocks were related.
set report $reports/$corner.checks.rpt
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks > $report
set checks [open $report a]
foreach launch [all_clocks] {
    foreach capture [all_clocks] {
        if {$launch eq $capture} continue
        foreach side {max min} {
            foreach path_end [find_timing_paths -from $launch -to $capture -path_delay $side \
                                  -group_path_count 100000 -endpoint_path_count 1] {
                if {![$path_end is_path_delay]} {
                    puts $checks "crossing without a bound ($side): [get_name $launch] to [get_name $capture] at [get_full_name [$path_end pin]]"
                }
            }
        }
    }
}
puts $checks "end of checks"
close $checks
