# Routed design with one corner loaded: worst slack of each check and the rule violations
foreach name {CORNER_LIBS RESULTS_DIR CORNER} {
    if {![info exists ::env($name)]} {
        puts "report: $name is not set"
        exit 1
    }
}

foreach lib $::env(CORNER_LIBS) {
    read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set corner $::env(CORNER)
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts [format "slack %s setup %.4f" $corner [sta::time_sta_ui $setup]]
puts [format "slack %s hold %.4f" $corner [sta::time_sta_ui $hold]]

# Recovery and removal on their own. The worst setup and hold slack above include them already.
foreach {check min_max} {recovery max removal min} {
    set paths [find_timing_paths -path_group asynchronous -path_delay $min_max -group_path_count 1 -sort_by_slack]
    if {[llength $paths] == 0} {
        puts "slack $corner $check none"
    } else {
        puts [format "slack %s %s %.4f" $corner $check [sta::time_sta_ui [[lindex $paths 0] slack]]]
    }
}

# The fanout count crashes unless the limit checks have run once
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "violations $corner setup [sta::endpoint_violation_count max]"
puts "violations $corner hold [sta::endpoint_violation_count min]"
puts "violations $corner max_slew [sta::max_slew_violation_count]"
puts "violations $corner max_capacitance [sta::max_capacitance_violation_count]"
puts "violations $corner max_fanout [sta::max_fanout_violation_count]"
puts "end of report $corner"
