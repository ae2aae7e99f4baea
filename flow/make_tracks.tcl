# Routing tracks on the sg13g2 cells' grid: the site is 0.48 um wide and the row
# 3.78 um (9 x 0.42) high, so pins sit on 0.48 um in x and 0.42 um in y on every thin
# metal. The platform's own tracks (0.42/0.48 alternating by layer, 3.48 on Metal5) miss
# that grid and slow the detailed router.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
# the thick top metals as the platform has them (the flow routes no signal there)
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
