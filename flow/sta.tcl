# slack of the routed stepper at each corner, 5 % derate (from the SDC), each corner's parasitics
# env: RESULTS (the flow's results folder), SDC, SLOW_LIB, FAST_LIB, SLOW_SPEF, FAST_SPEF
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef -corner slow $::env(SLOW_SPEF)
read_spef -corner fast $::env(FAST_SPEF)

# constraints as read
puts "check_setup"
check_setup -verbose

# worst slack of each group, each corner alone (flow/figures.py reads these)
foreach corner {slow fast} {
  puts "setup $corner"
  report_checks -path_delay max -scenes $corner -digits 4 -format slack_only
  puts "hold $corner"
  report_checks -path_delay min -scenes $corner -digits 4 -format slack_only
}

# the worst paths, for the record
foreach corner {slow fast} {
  report_checks -path_delay min_max -scenes $corner -digits 4 -group_path_count 3 \
    -fields {slew cap fanout}
}
