include = "tests/cases/specification/limits.toml"

[[corner]]
name = "tt"
vdd = 1.14
