include = "tests/cases/specification/nowhere.toml"
