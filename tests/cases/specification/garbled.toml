include = "tests/cases/specification/limits.toml"
[[spec]
name = "x"
