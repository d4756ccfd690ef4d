# Routing tracks on the standard cells' grid: vertical tracks at the site's 0.48 um, horizontal at
# 0.42 um (a ninth of the 3.78 um row), on Metal1 to Metal5. The platform's own tracks (Metal1 at
# 0.48 um in y, Metal2 at 0.42 um in x) miss the pins' grid, which costs the detailed router pin
# access and repair passes. TopMetal1 and TopMetal2 (power grid only) as the platform has them.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
