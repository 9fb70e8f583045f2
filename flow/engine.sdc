# trim engine: the 20.48 MHz stream clock, host and sense inputs from that clock's domain
current_design trim_engine

set period 48.828
create_clock -name stream_clock -period $period [get_ports clk]
set_input_delay [expr 0.2 * $period] -clock stream_clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr 0.2 * $period] -clock stream_clock [all_outputs]
set_load 0.02 [all_outputs]
