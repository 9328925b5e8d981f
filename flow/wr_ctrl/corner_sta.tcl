# ------------------------------------------------------------------------------
# corner_sta.tcl -- routed wr_ctrl timed at one library corner
# ------------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)
set corner  $::env(FLOW_CORNER)

read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design wr_ctrl
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef

# Checks before any figure
with_output_to_variable annotation { report_parasitic_annotation }
if {![regexp {Found 0 unannotated drivers} $annotation] ||
    ![regexp {Found 0 partially unannotated drivers} $annotation]} {
    error "$corner: parasitics missing on routed nets\n$annotation"
}
with_output_to_variable setup_check { check_setup -verbose }
if {[string trim $setup_check] ne ""} {
    error "$corner: timing setup incomplete\n$setup_check"
}

# Every output must be timed, or its slack reads as infinite.
foreach port [all_outputs] {
    foreach kind {slack_max slack_min} {
        set slack [get_property $port $kind]
        if {![string is double -strict $slack] || abs($slack) > 1e3} {
            error "$corner: [get_full_name $port] has no $kind ($slack)"
        }
    }
}

# Report
# The flow script reads the two worst-slack lines at the end.
set report $::env(FLOW_REPORT)
report_checks -path_delay max -group_path_count 3 -digits 3 -fields {slew cap} > $report
report_checks -path_delay min -group_path_count 3 -digits 3 -fields {slew cap} >> $report
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
