# Routing tracks of gsb_pufblock. The vertical layers sit at the site pitch, half a site in from the
# core's edge, where the cells' Metal2 pins lie; the platform's own file puts Metal2 at 0.42 um and
# misses them. The horizontal layers keep their technology pitch of 0.42 um, nine tracks a row.
set core [ord::get_core_area]
set vertical_offset [expr {fmod([lindex $core 0] + 0.24, 0.48)}]
set horizontal_offset [expr {fmod([lindex $core 1] + 0.21, 0.42)}]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $vertical_offset -x_pitch 0.48 \
    -y_offset $horizontal_offset -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
