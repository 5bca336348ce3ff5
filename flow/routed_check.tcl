# alcmash logic check of the routed layout

# Print a report between markers that the bench finds
proc section {name body} {
    puts "flow-check: begin $name"
    uplevel 1 $body
    puts "flow-check: end $name"
}

# Read one corner's Liberty and the routed layout
foreach library $::env(CHECK_LIBERTY) {
    read_liberty $library
}
read_db $::env(CHECK_ODB)
read_spef $::env(CHECK_SPEF)

# Read the flow's constraints with the tree built
set ::clock_tree_built 1
read_sdc $::env(CHECK_SDC)

# Derate every cell and net delay, early and late
set_timing_derate -early $::env(CHECK_EARLY)
set_timing_derate -late $::env(CHECK_LATE)

if {$::env(CHECK_MODE) eq "timing"} {
    section setup {
        report_worst_slack -max -digits 2
    }
    section hold {
        report_worst_slack -min -digits 2
    }
    section setup_paths {
        report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 2
    }
    section hold_paths {
        report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 2
    }

    # List every path between the two clocks
    # A crossing that the SDC declares ends in a path delay check. Several paths to each endpoint are
    # listed, so that a crossing without an exception shows beside one with it.
    section crossings {
        foreach {from to} {reference_clock divided_clock divided_clock reference_clock} {
            foreach path_end [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] \
                                  -group_path_count 100000 -endpoint_path_count 10 -unique_paths_to_endpoint] {
                set path [$path_end path]
                set start [get_full_name [[$path start_path] pin]]
                set end [get_full_name [$path_end pin]]
                set kind [expr {[$path_end is_path_delay] ? "declared" : "undeclared"}]
                puts "crossing $from $to $start $end $kind [sta::format_time [$path_end slack] 2]"
            }
        }
    }
} else {
    # Run both clocks at the locked loop's rate
    # At 4.8 GHz the divider's mean ratio is 19.2, so the divided clock runs at the reference rate.
    create_clock -name divided_clock -period 4000 [get_ports divided_clock]
    set_propagated_clock [all_clocks]

    # Toggle every input 0.1 times a reference cycle
    # A vectorless estimate: each input toggles 0.1 times a reference cycle with a duty of 0.5, and
    # OpenSTA carries that through the logic and registers.
    set_power_activity -input -activity 0.1 -duty 0.5 -clock [get_clocks reference_clock]
    section power {
        report_power -digits 4
    }
}

section clocks {
    foreach clock [all_clocks] {
        puts "clock [get_name $clock] [get_property $clock period]"
    }
}

section area {
    report_design_area
    set core [[ord::get_db_block] getCoreArea]
    set die [[ord::get_db_block] getDieArea]
    set units [[ord::get_db_tech] getDbUnitsPerMicron]
    puts "die [expr {double([$die dx]) / $units}] [expr {double([$die dy]) / $units}]"
    puts "core [expr {double([$core dx]) / $units}] [expr {double([$core dy]) / $units}]"
}
