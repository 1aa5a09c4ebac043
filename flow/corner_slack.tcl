# Sequencer slack at one corner

# Load the routed block with this corner's cells
suppress_message STA 1212
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)

# Extract with this corner's wire rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RULES)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# Constrain against the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# Report
check_setup -verbose
report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3
puts "corner slack setup [worst_slack -max] hold [worst_slack -min]"
