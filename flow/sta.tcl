# routed sequencer at one Liberty corner, with the flow's own parasitics; sign-off loads one corner a run
set results $::env(SEQ_FLOW_RESULTS)

read_liberty $::env(SEQ_LIBERTY)
read_verilog [file join $results 6_final.v]
link_design niaquad_seq
read_sdc [file join [file dirname [file normalize [info script]]] constraint.sdc]
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

puts "check constraints"
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose -unconstrained_endpoints -no_clock
puts "check setup"
report_worst_slack -max -digits 4
puts "check hold"
report_worst_slack -min -digits 4
puts "check end"
