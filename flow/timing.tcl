# ============================================================================
# timing.tcl  one corner of the routed logic in OpenSTA
# ============================================================================
read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design datcor_logic
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $env(SPEF)

set report $env(OUT)/$env(CORNER).rpt

# ----------------------------------------------------------------------------
# Session as read
# ----------------------------------------------------------------------------
# The derate is taken from what the session holds, not from the SDC text.
write_sdc -digits 4 $env(OUT)/$env(CORNER).sdc

# ----------------------------------------------------------------------------
# Slack and paths
# ----------------------------------------------------------------------------
report_clock_properties > $report
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -group_path_count 3 -fields {fanout cap slew} -digits 3 >> $report
report_checks -path_delay min -group_path_count 3 -digits 3 >> $report
report_checks -path_delay max -from [all_registers] -to [all_registers] -group_path_count 3 -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
