# End caps: ogris_tap at both ends of every OGRIS row closes the rows' guard rings (the strips
# that run edge to edge through every cell; README, placement rule). cut_rows leaves room for
# them around blockages; place_endcaps puts one at each end of every row.
cut_rows -endcap_master ogris_tap
place_endcaps -left_edge ogris_tap -right_edge ogris_tap
