# Routing tracks as the SG13G2 tech LEF defines them (horizontal Metal1/3/5 on 0.42, vertical
# Metal2/4 on 0.48 = the ogris12t site, on which every cell's pins lie). The stock platform's
# file swaps these pitches.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
