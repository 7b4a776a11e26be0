# ============================================================================
# final_slack.tcl   Worst slack of the routed logic at each corner
# ============================================================================

# Runs inside the flow's final report, after the extracted parasitics are
# read, so every corner is timed on the routed wires.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]

foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack_corner $corner max]
    set hold  [sta::worst_slack_corner $corner min]
    puts $report [format "setup %-6s %.2f" $corner $setup]
    puts $report [format "hold  %-6s %.2f" $corner $hold]
}

# each corner's worst hold path, for the TDC samples
foreach corner $::env(CORNERS) {
    puts $report "\nhold paths at $corner"
    report_checks -path_delay min -corner $corner -group_path_count 3 \
        -format end >> $::env(REPORTS_DIR)/6_corner_slack.rpt
}

close $report
