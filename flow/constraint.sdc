current_design stage_ctrl

set period 100.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# the same derate as the timing check, so the flow repairs what it judges
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# bench edges of 200 ps, loads of a transistor buffer and a pin
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# the cdac latch changes 1 to 2 ns after the clock falls and holds until
# 1 ns after the rise, where its code is registered
set latched [get_ports {latched[*]}]
set_input_delay -clock clk -clock_fall -max 2.0 $latched
set_input_delay -clock clk -min 1.0 -add_delay $latched

# every output must be valid by the clock fall, where the hold phase starts
set outputs [get_ports {code[*] img preset ready}]
set_output_delay -clock clk -max [expr {$period / 2}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# mode and rst_n come from pins with no relation to the clock and are
# synchronised inside, so they keep only a bound on their delay. the input
# delay gives them a startpoint and nothing more
set asynchronous [get_ports {mode rst_n}]
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# mode also reaches ready through gates alone. a max delay to an output
# counts the output delay, so this bound leaves 10 ns between the two pins
set_max_delay [expr {$period / 2 + 10.0}] -ignore_clock_latency \
  -from [get_ports mode] -to [get_ports ready]
