source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(REPORTS_DIR)/7_corners.rpt w]
puts $report "# slack CORNER CHECK NS ENDPOINT, worst over every path group"
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set worst ""
        foreach path [find_timing_paths -corner $corner -path_delay $delay -group_path_count 1] {
            set slack [get_property $path slack]
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
                set end [get_full_name [get_property $path endpoint]]
            }
        }
        puts $report [format "slack %s %s %.4f %s" $corner $check $worst $end]
    }
}
close $report

foreach corner $::env(CORNERS) {
    foreach delay {min max} {
        report_checks -corner $corner -path_delay $delay -to [all_outputs] -group_path_count 1000 \
            -endpoint_path_count 1 -format json > $::env(REPORTS_DIR)/7_outputs_${corner}_${delay}.json
    }
}
