read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design gs_sequencer
read_spef $::env(STA_SPEF)

set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# the figures are defined with these derates, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {![check_setup -verbose]} {
    error "check_setup found unclocked or unconstrained paths"
}
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

puts "setup_slack [format %.6f [worst_slack -max]]"
puts "hold_slack [format %.6f [worst_slack -min]]"
