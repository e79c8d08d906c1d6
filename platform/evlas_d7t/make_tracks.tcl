# evlas_d7t routing tracks.  Rows are 2.38 um = 7 tracks of 0.34 um: met1 runs horizontally on
# y = 0.17 + k 0.34, so every row holds 7 met1 tracks between its rails (at y = 0 and 2.38).
# li1 and met2 verticals sit on the site grid (x = 0.23 + k 0.46), where the cells' pins cross.
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
