# Fixed places of the random-bit latch, the bit array, the sense latches, the reference and the
# taps, on even rows so that each double-height cell has VSS at its bottom. The placer places the
# logic around them. No gap between taps exceeds one column (34.08 um), within the 38.4 um that
# keeps every device within LU.a's and LU.b's 20 um of a tie.
set core [ord::get_core_area]
set core_x [lindex $core 0]
set core_y [lindex $core 1]
set pair_height 7.56
set ::floorplan_taps 0

proc place_fixed {name x y} {
  set inst [[ord::get_db_block] findInst $name]
  if {$inst eq "NULL"} { error "floorplan: no instance $name" }
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  $inst setOrient R0
  $inst setLocation [expr {round($x * $dbu)}] [expr {round($y * $dbu)}]
  $inst setPlacementStatus FIRM
  return [expr {[[$inst getMaster] getWidth] / double($dbu)}]
}

proc place_tap {x y} {
  set master [[ord::get_db] findMaster gsb_tap2h]
  if {$master eq "NULL"} { error "floorplan: no master gsb_tap2h" }
  set inst [odb::dbInst_create [ord::get_db_block] $master "tap_$::floorplan_taps"]
  incr ::floorplan_taps
  return [place_fixed [$inst getName] $x $y]
}

# Row pair 0: the random-bit latch between two taps
set x $core_x
set y $core_y
set x [expr {$x + [place_tap $x $y]}]
set x [expr {$x + [place_fixed trng $x $y]}]
set x [expr {$x + [place_tap $x $y]}]

# Row pairs 1 and 2: two columns each, eight bits and their sense latch between taps; the
# reference beside columns 0 and 1
foreach pair {1 2} columns {{0 1} {2 3}} {
  set x $core_x
  set y [expr {$core_y + $pair * $pair_height}]
  set x [expr {$x + [place_tap $x $y]}]
  foreach column $columns {
    for {set row 0} {$row < 8} {incr row} {
      set x [expr {$x + [place_fixed bit_c${column}_r${row} $x $y]}]
    }
    set x [expr {$x + [place_fixed sense_c$column $x $y]}]
    set x [expr {$x + [place_tap $x $y]}]
  }
  if {$pair == 1} {
    set x [expr {$x + [place_fixed reference $x $y]}]
    set x [expr {$x + [place_tap $x $y]}]
  }
}

# dont_touch instances are left out of the global connections, so release them once placed.
foreach pattern {bit_c* sense_c* reference trng word_line_r* sense_gate trng_gate trng_clock} {
  unset_dont_touch [get_cells $pattern]
}
