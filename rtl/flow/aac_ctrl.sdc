# ---------------------------------------------------------------------------
# aac_ctrl.sdc  timing constraints of the controller
# ---------------------------------------------------------------------------

current_design aac_ctrl

# Clock
# The synthesizer's 40 MHz reference. The flow's synthesis finds its clock
# period by the name clk_period, so the name must stay.
set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]

# Asynchronous inputs
# en and aac change with no relation to clk. Each passes a two-flop
# synchronizer and clears flops directly, so their paths keep a bound in
# place of a clock check, and no hold check. The bound also holds en's cut
# of the code lines, which must reach the tail DAC within a few nanoseconds
# of en with no clock.
set_input_delay 0 -clock clk [get_ports {en aac}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {en aac}]
set_false_path -hold -from [get_ports {en aac}]

# Comparator
# cmp decides while clk is low and has settled before the next rising edge,
# so it is given just over half a period. The same delay bounds hold,
# because cmp does not move again until after the falling edge.
set_input_delay [expr {$clk_period / 2 + 0.5}] -clock clk [get_ports cmp]

# Outputs
# code_n drives the tail DAC's segment switches and done is a status pin.
# No register beyond the block samples either, so 2 ns is kept only for the
# wiring to them.
set_output_delay 2.0 -clock clk [get_ports {code_n[*] done}]
