# After the power grid: remove the grid's via stacks, and the patches on Metal2 to Metal5 that come
# with them, over the project's row cells. The platform's grid joins the Metal1 rails to TopMetal1
# with stacks through every metal, which would short the cells' own Metal2 wiring; the rails still
# reach the grid through the rows and the core ring. Taps hold only Metal1 and keep their stacks.
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set margin [expr {round(0.5 * $dbu)}]
set keepouts {}
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if {[string match gsb_* $master] && $master ne "gsb_tap2h"} {
    set box [$inst getBBox]
    lappend keepouts [list [expr {[$box xMin] - $margin}] [expr {[$box yMin] - $margin}] \
      [expr {[$box xMax] + $margin}] [expr {[$box yMax] + $margin}]]
  }
}
if {[llength $keepouts] == 0} { error "power_grid: no row cell of the project is placed" }
set removed 0
foreach name {VDD VSS} {
  set net [$block findNet $name]
  if {$net eq "NULL"} { error "power_grid: no net $name" }
  foreach swire [$net getSWires] {
    foreach shape [$swire getWires] {
      if {![$shape isVia] && \
          [lsearch {Metal2 Metal3 Metal4 Metal5} [[$shape getTechLayer] getName]] < 0} {
        continue
      }
      foreach keepout $keepouts {
        lassign $keepout left bottom right top
        if {[$shape xMin] < $right && [$shape xMax] > $left && \
            [$shape yMin] < $top && [$shape yMax] > $bottom} {
          odb::dbSBox_destroy $shape
          incr removed
          break
        }
      }
    }
  }
}
puts "power_grid: removed $removed vias and patches over the project's row cells"
