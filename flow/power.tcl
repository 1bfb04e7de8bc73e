# Routed design at the typical corner: its cells, their area and its power under the given input activity
foreach name {LIBERTY RESULTS_DIR ACTIVITY} {
    if {![info exists ::env($name)]} {
        puts "power: $name is not set"
        exit 1
    }
}

read_liberty $::env(LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# Cells other than fillers
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
}
puts "cells $cells"
puts [format "cell_area %.1f" $area]

foreach clock [all_clocks] {
    puts "clock [get_property $clock period]"
}

# Activity as transitions per clock period, duty as the share of time high
foreach {port activity duty} $::env(ACTIVITY) {
    set_power_activity -input_ports [get_ports $port] -activity $activity -duty $duty
    puts "activity $port $activity $duty"
}
report_power
puts "end of power report"
