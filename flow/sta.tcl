# Sign-off timing of the routed engine at one library corner, with a 5% derate both ways
read_liberty $::env(ENGINE_LIB)
read_db $::env(ENGINE_ODB)
read_sdc $::env(ENGINE_SDC)
read_spef $::env(ENGINE_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
