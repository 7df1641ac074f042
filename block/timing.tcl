# Timing of the routed gsb_pufblock at the slow and fast corners, with its extracted parasitics and
# the block's SDC, plus the latches' real delays that the SDC cannot carry. Run from the project's
# root; ROUTED (default build/block) and SDC (default block/gsb_pufblock.sdc) name other inputs.
# Exits 1 on a negative setup, hold or pulse-width slack or a slew or capacitance violation.
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set routed [expr {[info exists ::env(ROUTED)] ? $::env(ROUTED) : "build/block"}]
set sdc [expr {[info exists ::env(SDC)] ? $::env(SDC) : "block/gsb_pufblock.sdc"}]
define_corners slow fast
read_db $routed/6_final.odb
# The flow extracts one set of parasitics, which both corners use.
foreach {corner kit project} [list \
    slow $platform/sg13g2_stdcell_slow_1p08V_125C.lib build/lib/gusset_slow_1p08V_125C.lib \
    fast $platform/sg13g2_stdcell_fast_1p32V_m40C.lib build/lib/gusset_fast_1p32V_m40C.lib] {
  read_liberty -corner $corner $kit
  read_liberty -corner $corner $project
  read_spef -corner $corner $routed/6_final.spef
}
read_sdc $sdc
set_propagated_clock [all_clocks]

# Real delays the Liberty arcs leave out, at both corners. The sense latches decide on the bit
# line's real level against VREF: 1.464 ns, the worst of pufsense's 200 mismatch samples at sf,
# 1.08 V, 125 C. Q of the random-bit latch rises 6.31 ns after CLK at slow for one decision in a
# million (the random-bit study, The drawn cell).
foreach corner {slow fast} {
  foreach column {0 1 2 3} {
    set_assigned_delay -cell -max -scene $corner -from [get_pins sense_c$column/CLK] \
      -to [get_pins sense_c$column/Q] 1.464
  }
  set_assigned_delay -cell -max -scene $corner -from [get_pins trng/CLK] -to [get_pins trng/Q] 6.4
}

set failures {}
foreach corner {slow fast} {
  puts "corner $corner"
  foreach {kind side} {setup max hold min} {
    set slack [worst_slack -scene $corner -$side]
    puts "  $kind slack (ns): [format %.3f $slack]"
    if {$slack < 0} { lappend failures "$kind slack [format %.3f $slack] ns at $corner" }
  }
}
puts "worst setup path at slow"
report_checks -path_delay max -scene slow -format end
puts "sense latch paths at slow"
report_checks -path_delay max -scene slow -from [get_pins sense_c*/CLK] -fields {input_pin}
puts "random-bit latch path at slow"
report_checks -path_delay max -scene slow -from [get_pins trng/CLK] -fields {input_pin}
puts "pulse widths"
report_check_types -min_pulse_width
foreach {check options} {
    "pulse width" {-min_pulse_width} slew {-max_slew} capacitance {-max_capacitance}} {
  sta::redirect_string_begin
  report_check_types {*}$options -violators
  set violators [sta::redirect_string_end]
  if {[string match *VIOLATED* $violators]} {
    puts $violators
    lappend failures "$check violation"
  }
}
puts "fanout violations"
report_check_types -max_fanout -violators

if {[llength $failures]} {
  puts "timing: FAIL: [join $failures {; }]"
  exit 1
}
puts "timing: PASS"
