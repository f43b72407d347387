# slack.tcl: worst setup and hold slack of the routed decoder at one corner, in an OpenROAD
# session of its own (run by flow/run_flow.sh: openroad -no_init -exit flow/slack.tcl).
# Inputs from the environment:
#   SLACK_ODB   the flow's 6_final.odb            SLACK_LIB   that corner's Liberty
#   SLACK_SDC   flow/constraint.sdc (with the 5% derate, as written)
#   SLACK_RC    the platform's setRC.tcl          SLACK_RULES the platform's OpenRCX rules
#   SLACK_SPEF  where to write the extracted parasitics
# Wire parasitics are extracted from the routed layout by OpenRCX with the platform's rules
# (set_layer_rc from setRC.tcl stands for any wire left unextracted). Prints, for
# flow/flow_figures.py, the worst slack of each check and every endpoint of each:
#   worst slack max X / worst slack min X (report_worst_slack), then report_checks -format end.
foreach v {SLACK_ODB SLACK_LIB SLACK_SDC SLACK_RC SLACK_RULES SLACK_SPEF} {
  if {![info exists ::env($v)] || $::env($v) eq ""} {
    puts "slack.tcl: $v is not set"
    exit 1
  }
}
foreach v {SLACK_ODB SLACK_LIB SLACK_SDC SLACK_RC SLACK_RULES} {
  if {![file readable $::env($v)]} {
    puts "slack.tcl: $v: no file $::env($v)"
    exit 1
  }
}

read_db $::env(SLACK_ODB)
read_liberty $::env(SLACK_LIB)
read_sdc $::env(SLACK_SDC)
source $::env(SLACK_RC)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SLACK_RULES)
write_spef $::env(SLACK_SPEF)
read_spef $::env(SLACK_SPEF)

set_cmd_units -time ns
puts "liberty [file tail $::env(SLACK_LIB)]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "endpoints max"
report_checks -path_delay max -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4
puts "endpoints min"
report_checks -path_delay min -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4
puts "slack.tcl done"
