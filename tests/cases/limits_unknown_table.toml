# limits_unknown_table.toml   test case with a table array the reader does not know
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27
[[bench]]
name = "sparam"
