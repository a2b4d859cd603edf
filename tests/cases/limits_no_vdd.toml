# limits_no_vdd.toml   test case of a corner without its supply
[[corner]]
name    = "tt"
process = "tt"
temp    = 27
