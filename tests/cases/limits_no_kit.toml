# limits_no_kit.toml   test case of a table that names no kit
kind = "analog"
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27
