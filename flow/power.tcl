# Power of the logic at the typical corner, with the logic bench's switching activity: the routed
# netlist (POWER_ODB, POWER_SPEF) or the synthesised one (POWER_VERILOG, POWER_TOP, and the LEFs
# that OpenROAD links it with, POWER_LEFS)
read_liberty $::env(POWER_LIBERTY)
if {[info exists ::env(POWER_ODB)] == [info exists ::env(POWER_VERILOG)]} {
    error "power.tcl: set POWER_ODB or POWER_VERILOG, not both or neither"
}
if {[info exists ::env(POWER_ODB)]} {
    read_db $::env(POWER_ODB)
    read_spef $::env(POWER_SPEF)
} else {
    foreach lef $::env(POWER_LEFS) {
        read_lef $lef
    }
    read_verilog $::env(POWER_VERILOG)
    link_design $::env(POWER_TOP)
}
set ::clock_tree_built 1
read_sdc $::env(POWER_SDC)

# A dumped name that is an input port or a net of the netlist gives its driver the dump's activity
set annotated 0
set missing 0
proc annotate {name density duty} {
    set port [get_ports -quiet $name]
    if {$port ne "" && [get_property $port direction] eq "input"} {
        set_power_activity -input_ports $port -density $density -duty $duty
        incr ::annotated
        return
    }
    set net [get_nets -quiet $name]
    set driver [expr {$net eq "" ? "" : [get_pins -quiet -of_objects $net -filter "direction == output"]}]
    if {$driver eq ""} {
        incr ::missing
        return
    }
    set_power_activity -pins $driver -density $density -duty $duty
    incr ::annotated [llength $driver]
}
source $::env(POWER_ACTIVITY)

# the clocks run at their dumped periods: div at the reference rate in lock, not the SDC's bound
foreach {clock period} $::power_clocks {
    create_clock -name $clock -period $period [get_ports $clock]
}
set_propagated_clock [all_clocks]

# OpenSTA's transition density adds up through the multiplier's XOR trees to tens of transitions
# a cycle. A net fed from registers on one edge makes at most one transition a reference cycle
# without glitches, so a propagated density above that is cut to it. The pins are gathered first,
# since every annotation makes the next query propagate again.
set limit [expr {1.0 / [dict get $::power_clocks ref_clk]}]
set over {}
foreach pin [get_pins -hierarchical *] {
    if {[get_property $pin direction] ne "output"} {
        continue
    }
    lassign [get_property $pin activity] density duty source
    if {$source eq "propagated" && $density > $limit * 1e9} {
        lappend over $pin $duty
    }
}
foreach {pin duty} $over {
    set_power_activity -pins $pin -density $limit -duty $duty
}

puts "annotated_pins $annotated"
puts "missing_names $missing"
puts "limited_pins [expr {[llength $over] / 2}]"
report_activity_annotation
report_power -digits 6
