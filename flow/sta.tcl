# DESIGN
set sta_recovery_removal_checks_enabled 1
read_liberty $::env(LIBERTY)
read_db $::env(ROUTED_ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)
report_parasitic_annotation -report_unannotated

# REPORTS
# An unconstrained endpoint or a missing delay would leave paths out of the slacks below.
if { ![check_setup -verbose] } {
  error "check_setup found unconstrained or unclocked logic"
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3

# SLACK
# Recovery and removal at the flops' RESET_B form the asynchronous path group, and the
# worst slacks below cover every group.
foreach {check min_max} {setup max hold min} {
  set slack [sta::worst_slack -$min_max]
  if { abs($slack) > 1e3 } {
    error "no constrained $check path"
  }
  puts "${check}_slack_ns = [format %.4f $slack]"
}
