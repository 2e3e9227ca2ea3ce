set corner $::env(CALFLOW_CORNER)
set results $::env(CALFLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(CALFLOW_LIB)
set ::clock_tree_built 1
read_sdc $::env(CALFLOW_SYN)/babra_cal.sdc

# PARASITICS
# The rules are nominal, so the extracted R and C are scaled to the corner's RC extreme.
source $::env(CALFLOW_SETRC)
extract_parasitics -ext_model_file $::env(CALFLOW_RCX_RULES)
set factor $::env(CALFLOW_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(CALFLOW_SPEF)
read_spef $::env(CALFLOW_SPEF)
report_parasitic_annotation

# CHECKS
puts "calflow $corner check_setup begin"
check_setup -verbose
puts "calflow $corner check_setup end"
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
puts "calflow $corner setup_slack_ns [format %.4f [worst_slack -max]]"
puts "calflow $corner hold_slack_ns [format %.4f [worst_slack -min]]"
