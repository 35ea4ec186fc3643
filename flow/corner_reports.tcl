# ------------------------------------------------------------------------------
# corner_reports.tcl : final timing paths at each corner
# ------------------------------------------------------------------------------

foreach corner $::env(CORNERS) {
    set report $::env(REPORTS_DIR)/6_timing_$corner.rpt
    report_checks -corner $corner -path_delay max -group_path_count 5 \
        -format full_clock_expanded -digits 3 > $report
    report_checks -corner $corner -path_delay min -group_path_count 5 \
        -format full_clock_expanded -digits 3 >> $report

    # The worst setup endpoints of each group, one path each
    report_checks -corner $corner -path_delay max -group_path_count 60 \
        -endpoint_path_count 1 -format end -digits 3 \
        > $::env(REPORTS_DIR)/6_endpoints_$corner.rpt
}
