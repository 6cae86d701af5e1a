# ======================================================================================================================
# make_tracks.tcl  Routing tracks on the standard-cell grid
# ======================================================================================================================

# Metal1 to Metal5 take the site width (0.48 um) in x and the 0.42 um step of the row in y. The platform's own
# tracks swap the two pitches on every layer, so its preferred-direction tracks miss the cells' pin grid.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

# top metals as in the technology LEF, for the power grid
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 2.28 -y_offset 1.64 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.00 -x_pitch 4.00 -y_offset 2.00 -y_pitch 4.00
