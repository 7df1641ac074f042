# gsb_pufblock: one clock of 25 ns
current_design gsb_pufblock
set clock_period 25.0
create_clock -name clk -period $clock_period [get_ports clk]
set_input_delay [expr {0.2 * $clock_period}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]

# The sense latches decide on the bit line's real level against VREF, which takes longer than the
# Liberty arc at logic levels. The controller loads their Q one full clock after the sense clock
# rises: a path of one cycle, STA's default, written out because the readout's schedule rests on it.
# The flow hands the SDC from step to step through write_sdc, which drops assigned delays, so
# block/timing.tcl sets the latches' real delays on the routed block.
set_multicycle_path -setup 1 -from [get_pins sense_c*/CLK]

# The random-bit latch must be reset for at least 10 ns after a settled decision (the random-bit
# study, The drawn cell's reset).
set_min_pulse_width -low 10.0 [get_pins trng/CLK]
