# seq slack at one corner

# load the routed block and one corner
read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)
set ::clock_tree_built 1

# extract with the flow's rules, scaled to this corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RCX_RULES)
adjust_rc -res_factor $::env(SEQ_RC) -cc_factor $::env(SEQ_RC) -gndc_factor $::env(SEQ_RC)
write_spef $::env(SEQ_SPEF)
read_spef $::env(SEQ_SPEF)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# A load set in the SDC is timed wrongly in this session until the SPEF is read again.
read_spef $::env(SEQ_SPEF)

# constraint holes, then worst slack of each kind
set sta_recovery_removal_checks_enabled 1
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
