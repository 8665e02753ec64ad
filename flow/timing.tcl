# Routed sequencer at one corner: extraction, SDC and worst slack

read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)

# Extraction, scaled to the corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
set factor $::env(TIMING_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(TIMING_SPEF)

# The SPEF is read again after the SDC, because a load set after the parasitics
# is timed wrongly until they are read once more
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -digits 3 > $::env(TIMING_PATHS)
report_checks -path_delay min -group_path_count 5 -digits 3 >> $::env(TIMING_PATHS)
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
