# Final report hook: the worst setup and hold paths at each corner on the routed design (RCX
# parasitics, the SDC's derates), into REPORTS_DIR/6_corners.rpt, one section a corner and check.
# report_checks gives the worst path of each path group (clock); the bench takes the least slack.
set rpt $::env(REPORTS_DIR)/6_corners.rpt
close [open $rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set f [open $rpt a]
        puts $f "== corner $corner $check"
        close $f
        report_checks -path_delay $side -corner $corner -format full_clock_expanded -digits 4 >> $rpt
    }
}
