# Routing tracks of the row template

set metal1_pitch $::env(OXTREL_METAL1_PITCH)
set metal2_pitch $::env(OXTREL_METAL2_PITCH)
set metal2_offset $::env(OXTREL_METAL2_OFFSET)

# Put horizontal layers on the Metal1 rows and vertical layers on the Metal2 columns
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $metal2_offset -x_pitch $metal2_pitch \
    -y_offset 0.0 -y_pitch $metal1_pitch
}

# Top metals as the kit draws them
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
