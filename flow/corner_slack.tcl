# Worst slack at each Liberty corner of the final layout, and the timer's setup check, for benches/flow.py
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach name [sta::scenes] {
    set scene [sta::find_scene $name]
    puts $report [format "%s setup_slack_ns %.4f" $name [expr {[sta::worst_slack_scene $scene max] * 1e9}]]
    puts $report [format "%s hold_slack_ns %.4f" $name [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
}
close $report

set check $::env(REPORTS_DIR)/6_check_setup.rpt
check_setup -verbose > $check
set end [open $check a]
puts $end "end of check_setup"
close $end
