# Timing, power and size of the routed sequencer at one corner
# Run by run.sh with FLOW_RESULTS, FLOW_CORNER, FLOW_SDC and, at the typical corner, FLOW_VCD.
set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
set libraries [dict create \
  slow sg13g2_stdcell_slow_1p08V_125C.lib \
  fast sg13g2_stdcell_fast_1p32V_m40C.lib \
  typical sg13g2_stdcell_typ_1p20V_25C.lib]

# One corner a session
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/[dict get $libraries $corner]
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

puts "corner $corner"
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay -loops
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -max -digits 3
report_tns -min -digits 3

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Power from the switching of a gate-level simulation
if { [info exists ::env(FLOW_VCD)] } {
  read_vcd -scope sequencer_activity_tb/dut $::env(FLOW_VCD)
  report_activity_annotation
  report_power -digits 4
  report_cell_usage
  set die [[ord::get_db_block] getDieArea]
  puts [format "die %.2f x %.2f um" [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]
}
