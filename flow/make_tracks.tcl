# Routing tracks on the standard cells' grid: vertical tracks at the site's 0.48 um, horizontal at
# 0.42 um (a ninth of the 3.78 um row), on Metal1 to Metal5, the signal layers. The platform's own
# tracks (Metal1 at 0.48 um in y, Metal2 at 0.42 um in x) miss the pins' grid. TopMetal1 and
# TopMetal2 carry only the power grid and get no tracks: the detailed router's grid takes every
# track's coordinate, and theirs (2.28 and 4.0 um pitches off this grid) only enlarge its search.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
