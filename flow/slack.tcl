# Worst slack of the routed block at each corner
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "setup_slack_ns = [worst_slack -max -corner slow]"
puts "hold_slack_ns = [worst_slack -min -corner fast]"
