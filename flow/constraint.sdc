# ------------------------------------------------------------------------
# constraint.sdc  timing constraints of the conversion controller
# ------------------------------------------------------------------------

current_design jabsar_sar

set period        416.667
set comp_late     150.0
set comp_early    5.0
set control_late  20.0
set control_early 1.0
set output_budget 20.0

# ------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

# ------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------

set_input_transition 0.3 [all_inputs]

# comp follows the strobe that a rising edge starts, and the decision
# registers take it at the falling edge. Its latch holds it until the next
# strobe, so it cannot move before that strobe has reached the comparator.
set_input_delay -clock clk -max $comp_late  [get_ports comp]
set_input_delay -clock clk -min $comp_early [get_ports comp]

# rst_n is released by the microcontroller's reset synchroniser, and start
# comes from one of its registers, both on a rising edge of the same clock.
# single is static in use, but it reaches the clock gate's enable and may
# change while the controller idles, so it must come from such a register
# too and is timed like start rather than cut.
set control_inputs [get_ports {rst_n start single}]
set_input_delay -clock clk -max $control_late  $control_inputs
set_input_delay -clock clk -min $control_early $control_inputs

# ------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------

# Every output must settle within 20 ns of the edge that launches it,
# because the DAC drivers and the switch timing act on it in the same half
# cycle. Outputs leave on both edges, so the budget is set against both.
set output_delay [expr {$period / 2.0 - $output_budget}]

# Only the first command goes without -add_delay, because a later one
# without it drops the delays set against the falling edge.
set_output_delay -clock clk -max $output_delay                        [all_outputs]
set_output_delay -clock clk -min 0.0                       -add_delay [all_outputs]
set_output_delay -clock clk -max $output_delay -clock_fall -add_delay [all_outputs]
set_output_delay -clock clk -min 0.0           -clock_fall -add_delay [all_outputs]
set_load 0.010 [all_outputs]

# bias_en follows single through one gate, and the bias generator acts on
# its level alone. single is static, so this path has no budget.
set_false_path -from [get_ports single] -to [get_ports bias_en]

# ------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
