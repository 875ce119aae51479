set results $::env(RESULTS_DIR)

# both corners in one session, each with its own liberty
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $results/6_final.spef
}

set sta_recovery_removal_checks_enabled 1
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3

# an endpoint or input that lost its constraint would hide behind a good slack
with_output_to_variable unconstrained { check_setup -verbose }
if { [string trim $unconstrained] ne "" } {
  puts $unconstrained
  puts "error: check_setup found timing left unconstrained"
  exit 1
}

puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"
