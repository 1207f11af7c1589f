# ------------------------------------------------------------------------------
# timing.tcl  routed controller at one Liberty corner
# ------------------------------------------------------------------------------

read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_ODB)
read_spef    $::env(FLOW_SPEF)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Worst slack of every check
# ------------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f"  [worst_slack -min]]
