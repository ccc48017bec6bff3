# Worst slack of mapli_logic at each corner

# report_worst_slack takes no corner in OpenROAD 26Q2: each path group's worst, a scene at a time.
set rpt [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set fh [open $rpt w]
close $fh
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set fh [open $rpt a]
        puts $fh "Corner: $corner"
        puts $fh "Path type: $delay"
        close $fh
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $rpt
    }
}
