# WORST SLACK OF EACH CORNER
# The stock metrics give one slack over all corners, so each corner is written to a report of its own.
set corner_report [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $corner $min_max]]
    puts $corner_report [format "%s %s %.4f" $corner $check $slack]
  }
}
close $corner_report
