# limits_no_vdd.toml   test case of a corner without its supply
kit = "ihp-sg13g2"
[[corner]]
name    = "tt"
process = "tt"
temp    = 27
