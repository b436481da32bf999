include = "tests/cases/rows_table_limits.toml"

[[spec]]
name = "range_high_vmid"
figure = "vco.fmax_vmid_ghz"
min = 4.12
unit = "GHz"
about = "Highest band at vmid"
