# Worst setup and hold slack of the final layout at each library corner,
# from the SDC as committed and the flow's extracted parasitics
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_cmd_units -time ns

# Without -corner, as in the flow's final report, the SPEF reaches the first
# corner only.
foreach corner $::env(CORNERS) {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# Written under a temporary name, so that a failed run leaves no report
set report $::env(REPORTS_DIR)/corner_slack.rpt
set partial $report.partial
file delete $report $partial
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set channel [open $partial a]
        puts $channel "corner $corner $check"
        close $channel
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $partial
    }
}

# full paths, for the log
foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
        -fields {slew cap fanout} -digits 4
}
file rename $partial $report
