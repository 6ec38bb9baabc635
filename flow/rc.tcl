# the flow's own extraction, scaled by FLOW_RC_FACTOR for an interconnect corner
read_db $::env(FLOW_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
set factor $::env(FLOW_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(FLOW_SPEF)
