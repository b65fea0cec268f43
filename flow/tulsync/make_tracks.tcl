# Metal1 and Metal2 follow the row template (Metal1 at y = 0.42 k, Metal2 at x = 0.24 + 0.48 k), so that the
# cells' pins lie on tracks. The core origin is a whole number of sites and tracks.
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
