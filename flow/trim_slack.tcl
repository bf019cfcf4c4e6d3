set results $::env(RESULTS_DIR)
set report $::env(SLACK_REPORT)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc

# One extraction serves both corners, as in the flow's own final report.
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# Sections go to a file of their own, away from the tool's banner and messages.
close [open $report w]
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set channel [open $report a]
        puts $channel "==== $corner $check"
        close $channel
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
    }
}
