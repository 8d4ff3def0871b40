# Routed decimator at one corner, against the committed constraints

foreach library $::env(TIMING_LIBERTY) {
    read_liberty $library
}
read_verilog $::env(TIMING_NETLIST)
link_design decim
read_spef $::env(TIMING_SPEF)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Unannotated drivers
# Unused adder outputs and the clock tree's dummy loads drive no pin and are
# left out of the SPEF, so only a driver with a load counts.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\n"] {
    if {![regexp {^\s+(\S+/\S+)\s*$} $line -> name]} continue
    set net [[get_pins $name] net]
    if {$net eq "NULL"} continue
    set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
    set ports [get_ports -quiet -of_objects $net -filter "direction == output"]
    if {[llength $loads] + [llength $ports] > 0} {
        puts "unannotated loaded driver $name"
        incr unannotated
    }
}

# Constraint check
with_output_to_variable setup_report { check_setup -verbose }
puts $setup_report
set setup_warnings [llength [regexp -all -inline {Warning} $setup_report]]

# Worst paths
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3

# Figures for the run script
puts "timing unannotated_loaded $unannotated"
puts "timing setup_warnings $setup_warnings"
puts "timing setup_slack [worst_slack -max]"
puts "timing hold_slack [worst_slack -min]"
write_sdc -no_timestamp $::env(TIMING_READBACK)
