# ==============================================================================
# slack.tcl    Worst slacks of the routed trim_search at one corner
# ==============================================================================

read_liberty $::env(SLACK_LIBERTY)
read_db      $::env(SLACK_ODB)
read_sdc     $::env(SLACK_SDC)
read_spef    $::env(SLACK_SPEF)
set_cmd_units -time ns

# ------------------------------------------------------------------------------
# Paths for the log
# ------------------------------------------------------------------------------

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts "worst_setup_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "worst_hold_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd min]]"
