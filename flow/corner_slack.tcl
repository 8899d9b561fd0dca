# ==============================================================================
# corner_slack.tcl                 Worst slack per corner after final extraction
# ==============================================================================
# The stock report gives only the worst slack over all corners, so each
# corner is reported on its own here, one line for each path group. The
# constraints are written back out, and the derate that the bench prints
# is read from them.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set corner_sdc    $::env(REPORTS_DIR)/6_corner_slack.sdc

# Units
sta::with_output_to_variable units { report_units }
set handle [open $corner_report w]
puts -nonewline $handle $units
close $handle

# Slack by corner
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    set handle [open $corner_report a]
    puts $handle "corner $corner $check"
    close $handle
    report_checks -scenes $corner -path_delay $check -format slack_only -digits 4 >> $corner_report
  }
}

# Constraints as applied
write_sdc -no_timestamp $corner_sdc
