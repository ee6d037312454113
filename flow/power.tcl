# ==============================================================================
# power.tcl    Power of the routed trim_search at the typical corner
# ==============================================================================

read_liberty $::env(POWER_LIBERTY)
read_db      $::env(POWER_ODB)
read_sdc     $::env(POWER_SDC)
read_spef    $::env(POWER_SPEF)

# ------------------------------------------------------------------------------
# Activity
# ------------------------------------------------------------------------------

# The dump holds the ports of every cell, so each pin is annotated by name.
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

report_power -digits 4
report_power -format json -digits 6 > $::env(POWER_JSON)
