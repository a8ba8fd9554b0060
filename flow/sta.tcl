read_db $::env(FLOW_RESULTS)/6_final.odb
foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "== checks =="
check_setup -verbose

puts "== setup =="
report_checks -path_delay max -format full_clock_expanded -digits 4

puts "== hold =="
report_checks -path_delay min -format full_clock_expanded -digits 4

puts "== antennas =="
check_antennas
