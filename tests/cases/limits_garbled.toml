# limits_garbled.toml   test case with an unparsed line in a corner
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2 V
temp    = 27
