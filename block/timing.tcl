# Timing of the routed gsb_pufblock at the slow and fast corners, with the extracted parasitics and
# the block's SDC, whose annotated arcs the flow's own reports drop. Run from the project's root.
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
define_corners slow fast
read_db build/block/6_final.odb
foreach {corner kit project} [list \
    slow $platform/sg13g2_stdcell_slow_1p08V_125C.lib build/lib/gusset_slow_1p08V_125C.lib \
    fast $platform/sg13g2_stdcell_fast_1p32V_m40C.lib build/lib/gusset_fast_1p32V_m40C.lib] {
  read_liberty -corner $corner $kit
  read_liberty -corner $corner $project
  read_spef -corner $corner build/block/6_final.spef
}
read_sdc block/gsb_pufblock.sdc
set_propagated_clock [all_clocks]

# Real delays the Liberty arcs leave out, at both corners. The sense latches decide on the bit
# line's real level against VREF: 1.464 ns, the worst of pufsense's 200 mismatch samples at sf,
# 1.08 V, 125 C. One decision of the random-bit latch in a million takes 5.36 ns at slow (the
# random-bit study, Resolution time).
foreach corner {slow fast} {
  foreach column {0 1 2 3} {
    set_assigned_delay -cell -max -scene $corner -from [get_pins sense_c$column/CLK] \
      -to [get_pins sense_c$column/Q] 1.464
  }
  set_assigned_delay -cell -max -scene $corner -from [get_pins trng/CLK] -to [get_pins trng/Q] 5.4
}

foreach corner {slow fast} {
  puts "corner $corner"
  puts "  setup slack (ns): [format %.3f [worst_slack -scene $corner -max]]"
  puts "  hold slack (ns):  [format %.3f [worst_slack -scene $corner -min]]"
}
puts "worst setup path at slow"
report_checks -path_delay max -scene slow -format end
puts "sense latch paths at slow"
report_checks -path_delay max -scene slow -from [get_pins sense_c*/CLK] -fields {input_pin}
puts "random-bit latch path at slow"
report_checks -path_delay max -scene slow -from [get_pins trng/CLK] -fields {input_pin}
report_check_types -max_slew -max_capacitance -max_fanout -violators
