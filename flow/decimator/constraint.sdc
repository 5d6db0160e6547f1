current_design decimator

# CLOCK
set clk_period 3906.25
create_clock -name clk -period $clk_period [get_ports clk]

# DERATE
# Set here because the ihp-sg13g2 platform has no derate.tcl for the flow to source.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# BIT FROM THE MODULATOR
# The bit changes after the rising edge of clk by the phase gap, the comparator decision and
# the level shifter, and is taken on the falling edge, half a period later.
set gap_slow 38.71      ;# gap_ns, doubler bench at bee46d1 (drawn integrator1 load), slow, worst of 30 samples
set decision_slow 500.0 ;# comparator_mismatch_decision limit, which bounds inputs under the 1 mV of comparator_decision (135.2 ns at slow)
set shifter_slow 7.75   ;# level_shifter_delay at slow and 1.08 V, Bazel README, Results
set gap_fast 3.89       ;# gap_ns, doubler bench at bee46d1 (drawn integrator1 load), fast

# Only the longest decision and shifter delays are measured, so both count as zero in the
# earliest arrival.
set_input_delay -clock clk -max [expr {$gap_slow + $decision_slow + $shifter_slow}] [get_ports bit]
set_input_delay -clock clk -min $gap_fast [get_ports bit]

# RESET
# rst_n is asserted asynchronously and released through the two-flop synchroniser, so no path
# from the port is timed. Recovery and removal from the synchroniser output are still checked.
set_false_path -from [get_ports rst_n]

# OUTPUTS
# The block that reads data and valid is not designed yet, so the outputs keep the stock
# budget of 20% of the period.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
