source $::env(PLATFORM_DIR)/template.tcl

# Pins sit on li1 at the template's track points, and met1 shares them
foreach layer {li1 met1} {
  make_tracks $layer -x_offset $::orcanary(track_x0) -x_pitch $::orcanary(track_x_pitch) \
    -y_offset $::orcanary(track_y0) -y_pitch $::orcanary(track_y_pitch)
}
make_tracks met2 -x_offset $::orcanary(met2_x0) -x_pitch $::orcanary(met2_pitch) \
  -y_offset $::orcanary(met2_x0) -y_pitch $::orcanary(met2_pitch)
make_tracks met3 -x_offset $::orcanary(met3_y0) -x_pitch $::orcanary(met3_pitch) \
  -y_offset $::orcanary(met3_y0) -y_pitch $::orcanary(met3_pitch)
make_tracks met4 -x_offset $::orcanary(met4_x0) -x_pitch $::orcanary(met4_pitch) \
  -y_offset $::orcanary(met4_x0) -y_pitch $::orcanary(met4_pitch)
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
