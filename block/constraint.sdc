# kuplet_block: one 10 ns clock; IO budgets of 20 % of the period.
# The values are spec.tcl's (block clock_port, clock_period_ns, input/output_delay_ns, derates
# none); tests/spec.tcl compares them. clk_period stays a literal: ORFS reads it with sed (ABC -D).
current_design kuplet_block
set clk_name  clk
set clk_port  [get_ports clk]
set clk_period 10.0
create_clock -name $clk_name -period $clk_period $clk_port
set non_clk_inputs [lsearch -inline -all -not -exact [all_inputs] $clk_port]
set_input_delay  [expr {$clk_period * 0.2}] -clock $clk_name $non_clk_inputs
set_output_delay [expr {$clk_period * 0.2}] -clock $clk_name [all_outputs]
