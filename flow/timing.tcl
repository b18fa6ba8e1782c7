# Routed logic at one corner: the final layout flat, that corner's Liberty alone, the flow's SPEF
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 3 -digits 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -digits 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# cells of the netlist, with fill and antenna diodes counted apart
set cells 0
set fill 0
set antenna 0
set area 0.0
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    switch -glob -- [$master getType] {
        CORE_SPACER { incr fill }
        CORE_ANTENNACELL { incr antenna }
        default {
            incr cells
            set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
        }
    }
}
puts "cells $cells"
puts "fill_cells $fill"
puts "antenna_cells $antenna"
puts [format "area_um2 %.3f" $area]
