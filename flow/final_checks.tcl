# =============================================================================
# final_checks.tcl : slack and pulse-width reports of each corner
# =============================================================================
# Runs at the end of the flow's final report, with the extracted parasitics
# loaded. The flow's own metrics give the worst slack over both corners only.

foreach corner $::env(CORNERS) {
    set base $::env(REPORTS_DIR)/6_denim_$corner
    report_check_types -scenes $corner -max_delay -recovery -format slack_only -digits 4 > ${base}_setup.rpt
    report_check_types -scenes $corner -min_delay -removal -format slack_only -digits 4 > ${base}_hold.rpt
    report_check_types -scenes $corner -min_pulse_width -verbose -digits 4 -max_count 100000 > ${base}_pulse.rpt
}
