# Before the flow's dead-logic step: keep the array, its analog nets and the named drivers.
# The array's cells drive no logic output, so the flow would otherwise remove them.
foreach pattern {bit_c* sense_c* reference trng word_line_r* sense_gate trng_gate trng_clock} {
  set found [get_cells $pattern]
  if {[llength $found] == 0} { error "dont_touch: no instance matches $pattern" }
  set_dont_touch $found
}
# The bit lines and VREF carry analog levels, so no buffer may be put on them.
foreach pattern {bit_line* vref} {
  set found [get_nets $pattern]
  if {[llength $found] == 0} { error "dont_touch: no net matches $pattern" }
  set_dont_touch $found
}
