# limits_no_corner.toml   test case with specification rows but no corner
kind = "analog"
[[spec]]
name = "phase_range"
min  = 180
