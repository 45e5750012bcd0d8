# Worst slack at each corner

set corner_report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup -max hold -min} {
        set slack [sta::worst_slack $side -corner $corner]
        puts $corner_report [format "%s %s %.4f" $corner $check $slack]
    }
}
close $corner_report
