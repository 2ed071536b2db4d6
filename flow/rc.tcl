# parasitics of the routed stepper for one corner: the flow's RCX rules (one model, nominal),
# scaled by FACTOR (11 % up at slow, down at fast, as sign-off takes IHP's)
# env: RESULTS, RCX_RULES, FACTOR, SPEF
read_db $::env(RESULTS)/6_final.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(FACTOR) -cc_factor $::env(FACTOR) -gndc_factor $::env(FACTOR)
write_spef $::env(SPEF)
