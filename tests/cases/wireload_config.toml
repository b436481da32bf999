include = "tests/cases/wireload_limits.toml"

[[bench]]
name = "ring"
cell = ["ring"]
command = "true"
minutes = 5

[[bench]]
name = "logic"
command = "true"
no_corners = "the logic runs without transistors"
minutes = 1

[[spec]]
name = "gain"
figure = "ring.kvco_ghz_per_v"
min = 1.5
max = 6
unit = "GHz/V"
