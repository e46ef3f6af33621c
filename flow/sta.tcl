# one corner a session, so that no other corner's libraries enter its delays
set corner $::env(STA_CORNER)
set results $::env(RESULTS_DIR)

foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "corner $corner"
puts "### check_setup"
check_setup -verbose
puts "### setup"
report_checks -path_delay max -group_path_count 1 -fields {slew cap} -digits 3
puts "### hold"
report_checks -path_delay min -group_path_count 1 -fields {slew cap} -digits 3
puts "### worst"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
